# Encoder

The encoder (rtl/encoder.sv) takes a word of 16 codes or symbols at 1 GHz and gives the 144 lane bits
that the three cells play at 16 GS/s, one slot of nine lanes a symbol. Each slot goes through the product
lane map (rtl/lane_map.sv), which puts a weight used once in cell 2 and a weight used twice in cells 1
and 3. A per-weight choice can move the lone unit to another cell for the cell-order calibration, and
the other two cells then take a count of 2.

## Ports

| Port | Width | Direction | Use |
|---|---|---|---|
| clk | 1 | input | word clock, 1 GHz |
| reset | 1 | input | synchronous, active high |
| mode | 2 | input | 0 and 3 raw codes, 1 PAM-4 symbols, 2 PAM-8 symbols |
| lone_cell | 6 | input | bits 2i+1:2i choose the cell that takes a lone unit of weight 16, 4 and 1 for i = 0, 1, 2 |
| word | 96 | input | slot j in bits 6j+5:6j, slot 0 played first |
| lanes | 144 | output | slot j in bits 9j+8:9j, ordered as the lane map (bit 3(k-1)+i is cell k, weight 16, 4, 1 for i = 0, 1, 2) |

A PAM-4 symbol is taken from the two low bits of its slot and gives codes 0, 21, 42 and 63. A PAM-8
symbol is taken from the three low bits and gives 0, 9, ..., 63. The bits above are ignored.

| lone_cell field | Cell that takes a count of 1 | Cells that take a count of 2 |
|---|---|---|
| 0 | 1 | 2 and 3 |
| 1 (centred) | 2 | 1 and 3 |
| 2 | 3 | 1 and 2 |
| 3 | 2, as 1 | 1 and 3 |

## Pipeline

The encoder is a four-stage pipeline. At the slow corner (1.08 V, 125 C) a register's clock to Q and
setup time take about 0.6 ns of the 1 ns period, so each stage holds at most two gates and every select
or reset register is copied until it drives a handful of loads.

| Stage | Registers | Copies | Logic ahead of the registers |
|---|---|---|---|
| 1 | mode, lone_cell, word | mode one a slot pair, lone_cell one a group of four slots | none |
| 2 | mode flags (raw, PAM-4, PAM-8), lone-cell selects, word | flags one a slot, selects one a group of four slots | mode and lone_cell decode, reset gate on the word |
| 3 | codes, lone-cell selects | selects one a slot | code bits 5:2 chosen by the mode flags |
| 4 | lanes (outputs) | | lane map and lone-cell choice |

A PAM-4 symbol s is the code {s, s, s} and a PAM-8 symbol the code {s, s}, so code bits 1:0 are the
word's own bits in every mode and only bits 5:2 need a select. The copies are equal registers, and
each copy's process carries the keep attribute so that Yosys does not merge them. The synthesised
netlist holds all 764 registers, the reset copies included.

Inputs taken at edge n reach the lanes at edge n + 3, so a word driven in cycle n shows on the lanes in
cycle n + 4 (four word clocks of latency).

## Reset

The reset input is registered first, in one copy a slot for each of stages 2 to 4 (48 copies), and
each copy clears the delayed word, code or lane registers of its slot one edge later. A late copy a
slot, registered from the stage 2 copy, clears the delayed word register again on the next edge. The
word register has no reset, because the word that it holds after the clearing edge is cleared in the
delayed word register one edge later. The lanes therefore see the same as if every stage had been
cleared on one edge, and the reset port drives 48 registers instead of 64.

A reset driven in cycle n holds the lanes at 0 in cycles n + 2 to n + 5, and the words driven in cycles
n - 2 to n + 1 never reach the lanes. The first word after the reset shows in cycle n + 6.

| Register | Reset value |
|---|---|
| delayed word and codes | all codes 0 |
| lanes output | all 0 |
| word, mode, lone_cell, mode flags and lone-cell selects | none |

The select registers have no reset because they steer only data that the same reset has cleared. A
code of 0 switches no lane in any mode and for any lone-cell choice.

## Verification

Both benches are command benches in signoff/pailine.toml with no corner, because they simulate logic
only. `make logic_bench` and `make reset_test` rebuild from the current sources every time and build
under build/logic/.

**logic_bench** (Verilator, `--binary --timing`) drives the encoder and the timed model
(model/pailine_model.sv, module pailine_cells) with the ideal parameters of tests/cases/model_ideal.txt.
It plays these words, each for one word clock:
- a reset of two cycles at the start;
- all 0, all 63, the two alternations of 0 and 63, and 64 words in which slot j holds (n + 5 j) mod 64,
  so that every slot sees every code, in each of the 4 modes with each of the 64 lone_cell values;
- 6000 random words with random mode and lone_cell (xorshift, fixed seed), with a reset of one cycle
  at word 1000 and at about one word in 330, and one of two cycles at word 3000.

A reference written in the bench from the counts of 16, 4 and 1 and the lone-cell rule gives each
slot's nine lanes four cycles after its word, or 0 where a reset cleared them, and the bench compares
them once a cycle. Five cycles of zero words end the run, so that the last random word is played. Each word's 16
slots are then sent to the model one symbol (62.5 ps) apiece from 10 ps after the rising edge, and the
level is read 55 ps into each symbol. The level relative to code 0 must lie within 0.01 LSB of the
expected code times (level(63) - level(0)) / 63, with both ends taken from the model at the start. Two
more checks require that the level rises with the code and that it has settled 55 ps after a step. The
bench prints `failures = N` and `checks = N`, with the lane and level checks counted apart as well.

**reset_test** (Icarus, `-g2012`) starts with every register unknown and holds reset for one cycle.
The mode, lone_cell and word inputs stay unknown for that cycle and the next, while the registered
reset takes effect, and are known for the four cycles after. The test counts the lane bits that are x
or z at the end of the cycle in which the reset takes effect and of each later cycle, and prints
`unknown_outputs = N`. One cycle of reset is used on purpose, since a longer reset would pass cleared
values through a register that had no reset of its own.

## Layout

The block is placed and routed by the kit's OpenROAD flow (flow/run.sh with flow/config.mk) on a die
of 340 um a side. The routed layout is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners alone, each with the 5% derate of flow/constraint.sdc. The reset port has no input
buffer (flow/reset_port.tcl), so that its fan-out tree starts at the pin. Run folder flow6 gave:

| Figure | slow | fast |
|---|---|---|
| worst setup slack | +0.0902 ns | +0.5444 ns |
| worst hold slack | +0.0661 ns | +0.0228 ns |
| DRC markers and antenna pins | 0 | |

The setup slack is short of the project's 0.10 ns margin target at the slow corner. The paths that
hold it back are listed in the design notes, section "Encoder setup margin at the slow corner".

## Tests and planted fault

tests/test_logic_benches.py runs both make targets on changed copies of the encoder and the model:

| Case | Expected |
|---|---|
| product encoder and model | no failure, 374,608 lane checks and 374,601 level checks |
| tests/faults/uncentred_map.patch | lane failures in over a quarter of the lane checks |
| output register bypassed (three cycles of latency) | lane and level failures in over half the checks |
| delayed word register kept through reset | a few lane and level failures, after the resets only |
| delayed word register without its late clear | a few lane and level failures, after the resets only |
| PAM-4 symbols without their weight-4 count (17 s in place of 21 s) | lane and level failures |
| model level inverted | exactly one failure, the rise with the code |
| cell 2's weight-16 and weight-1 lanes swapped before the model | level failures only |
| model level delayed by 60 ps more | level failures in over half the checks |
| model missing, garbled, or its parameter file missing | non-zero exit and no figure |
| reset test, product encoder | unknown_outputs = 0 |
| reset test, output register without reset | unknown_outputs = 144 |
| reset test, delayed word register without reset | unknown_outputs = 288 (both unknown words) |
| reset test, encoder missing | non-zero exit and no figure |

The planted fault compares the lone_cell field with cell numbers counted from 1 in the lone-cell
decode of stage 2. The centred choice
then puts a lone unit in cell 1, and the choice of 0 switches no cell for a count of 1 and all three for
a count of 2. Its [[fault]] entry must fail the logic_bench row.

In the CI run of commit a00fc0d, with the project's model (model/pailine_model.sv), logic_bench printed
0 failures in 749,209 checks, the planted fault gave 381,677 failures (caught by the logic_bench row),
and tests/test_logic_benches.py passed with every case it then held. reset_test printed unknown_outputs = 0.
Before the model was in the repository, the bench and its tests were first run against a temporary
ideal stand-in of pailine_cells that is not part of the project, with the same counts.

With the reset and copies of run folder flow6, logic_bench printed 0 failures in 749,209 checks,
reset_test printed unknown_outputs = 0, and tests/test_logic_benches.py passed with every case above.
