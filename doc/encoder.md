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

## Registers

| Register | Reset value |
|---|---|
| mode, lone_cell and word inputs | 0, centred (6'b01_01_01), all codes 0 |
| lanes output | all 0 |

The latency is two word clocks. Inputs taken at one rising edge reach the lanes at the next one. A
reset asserted for one cycle clears the lanes at its edge, and the lanes stay at 0 for one more cycle
while the cleared input registers pass through.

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
slot's nine lanes two cycles after its word, and the bench compares them once a cycle. Each word's 16
slots are then sent to the model one symbol (62.5 ps) apiece from 10 ps after the rising edge, and the
level is read 55 ps into each symbol. The level relative to code 0 must lie within 0.01 LSB of the
expected code times (level(63) - level(0)) / 63, with both ends taken from the model at the start. Two
more checks require that the level rises with the code and that it has settled 55 ps after a step. The
bench prints `failures = N` and `checks = N`, with the lane and level checks counted apart as well.

**reset_test** (Icarus, `-g2012`) starts with every register unknown, holds reset for one cycle with
mode, lone_cell and word unknown, then drives known inputs for four cycles. It counts the lane bits that
are x or z at the end of the reset cycle and of each later cycle and prints `unknown_outputs = N`. One
cycle of reset is used on purpose, since a second cycle would pass the input registers' cleared values
through an output register that had no reset of its own.

## Tests and planted fault

tests/test_logic_benches.py runs both make targets on changed copies of the encoder and the model:

| Case | Expected |
|---|---|
| product encoder and model | no failure, 374,592 lane checks and 374,585 level checks |
| tests/faults/uncentred_map.patch | lane failures in over a quarter of the lane checks |
| output register bypassed (one cycle of latency) | lane and level failures in over half the checks |
| word register kept through reset | a few lane and level failures, after the resets only |
| PAM-4 symbols scaled by 20 in place of 21 | lane and level failures |
| model level inverted | exactly one failure, the rise with the code |
| cell 2's weight-16 and weight-1 lanes swapped before the model | level failures only |
| model level delayed by 60 ps more | level failures in over half the checks |
| model missing, garbled, or its parameter file missing | non-zero exit and no figure |
| reset test, product encoder | unknown_outputs = 0 |
| reset test, output register or word register without reset | unknown_outputs = 144 |
| reset test, encoder missing | non-zero exit and no figure |

The planted fault compares the lone_cell field with cell numbers counted from 1. The centred choice
then puts a lone unit in cell 1, and the choice of 0 switches no cell for a count of 1 and all three for
a count of 2. Its [[fault]] entry must fail the logic_bench row.

The model is not yet in the repository, so the logic_bench row, its tests and the fault's run can't
pass yet. The bench and its tests were run only against a temporary ideal stand-in of pailine_cells
(2 t_d of latency, equal units) that is not part of the project, where every case above gave the
expected result. They have not been run with the project's model.
