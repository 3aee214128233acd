# Timed model

The timed real-number model (model/pailine_model.sv) holds the three cells and the output line, and is
compiled with Verilator. `pailine_model` takes one code a symbol, maps it to the nine lanes with the
product's lane map (rtl/lane_map.sv) and feeds `pailine_cells`, which other benches can also drive lane
by lane.

| Module | Port | Direction | Use |
|---|---|---|---|
| pailine_cells | lanes[8:0] | input | as lane_map: lanes[3(k-1)+i] is cell k, weight 16, 4, 1 for i = 0, 1, 2 |
| pailine_cells | level | output, real | differential level at the load, V |
| pailine_model | code[5:0] | input | one code a symbol, 62.5 ps at 16 GS/s |
| pailine_model | level | output, real | as above |

## Equations

Each side of the line is a DC ladder: the near-end termination R_T to the supply, sections of L/2, L, L
and L/2 with their series resistance, the 50 ohm load to the supply at the far end, and each cell's
output conductance from its tap to the supply. A lane at 1 sinks its current on the n side, a lane at 0
on the p side. The level at the load is

    level = sum over cells k of ( Z_n(k) I_n(k) - Z_p(k) I_p(k) )

where I_s(k) is the sum of the lane currents that cell k sinks on side s and Z_s(k) is the transimpedance
from tap k to the load of that side. The model computes Z from the ladder at time 0 in series and
parallel steps, so a lossless line (0 ohm sections) is exact.

Cell k takes its lanes (k-1) t_d after cell 1 and its forward wave needs (3-k) t_d to reach the load, so
every cell's current reaches the load 2 t_d after its lanes change and a step of the code is a single
step of the level. A model that adds each cell's change t_d after the previous one would show 31, 42,
21, 32 on the step from 31 to 32 (design review, case D2).

## Parameters

`pailine_cells` reads its parameters at time 0 from the file given by `+parameters=PATH` and stops with
`$fatal` when the file is missing, short, garbled or followed by anything else. The keys come in this
order, one line each.

| Key | Values | Source in the model bench |
|---|---|---|
| lane_current_a | 9, in lane_map order | half the change of the cell's differential current (Norton, at the supply) from code 0 to the code that switches that lane alone (1, 2, 4, 8, 16, 32) |
| output_conductance_s | 3, per side | change of the cell's current over the change of its taps when the load return rises by 20 mV at code 63, halved |
| section_delay_s | 1 | t_d of benches/drive.inc (7.6 ps), the delay that the whole-circuit benches give each cell's inputs |
| termination_ohm | 2, p and n | drop from the supply to tap 1 over the current into the near end, less section 0, at code 0 (p) and 63 (n) |
| section_ohm | 4 | drop over current of sections 1 to 3 at the same codes; section 0 is taken as their mean |
| load_ohm | 1 | the bench's 50 ohm load |

tests/cases/model_ideal.txt holds equal unit currents and a lossless line, for which the level is an
exact straight line in the code.

## Bench

The command bench `model` runs benches/model_bench.py once a corner and sample. In one ngspice run of
the static circuit (benches/static.inc with the sample's header and netlist, so the extracted
output_core and the sample's mismatch), it reads every side's current through a zero-volt source between
each core and its tap, the taps and the load at all 64 codes. The codes are one DC sweep at every corner,
on the schedule of the linearity bench (six steps a code, each held two points), and the same sweep then
raises the load return by 20 mV at code 63.

The bench writes the parameter file, runs the model and prints:

| Figure | Definition |
|---|---|
| error_lsb | largest difference between the model's level (centred order) and the transistors' level at any code, in LSB of the transistors' line through codes 0 and 63 |
| sfdr_dbc | SFDR of a full-scale coherent tone of 487 cycles in 4096 symbols (1.902 GHz), read from the model's timed output in the middle of each output symbol |
| inl_best_order_lsb | INL against the centred order's line through codes 0 and 63, after choosing for each code the best of the 27 cell orders |

A cell order names, for each weight, the cell that takes a lone unit, as the encoder's lone-cell choice
does. Before any figure the bench checks that the model's step from code 31 to 32 is one clean step, and
it exits non-zero with no figure when ngspice, the model or that check fails, when a file is missing or
garbled, or when the model binary or the static wiring is older than its sources.

## Results

The model bench's figures from `signoff sim signoff/pailine.toml model --corner C --samples 3 -j 2`
(tt with 2 samples), on the extracted output_core with the other blocks from their schematics, after
the static decks moved to one DC sweep. Each run's model figures use that run's own parameters. The ngspice time is the transistor run alone, with the machine's load near 8 on 8 cores.

| Corner and sample | error_lsb | sfdr_dbc | inl_best_order_lsb | output conductance a side | ngspice time |
|---|---|---|---|---|---|
| tt, nominal | 0.00020 | 51.36 | 0.0033 | -0.88 uS | 102 s |
| tt, samples 1 and 2 | 0.00062 to 0.00101 | 51.38 to 51.40 | 0.022 to 0.027 | -0.86 to -0.92 uS | 102 to 104 s |
| ss_cold, nominal | 0.00018 | 51.36 | 0.0047 | -1.26 uS | 150 s |
| ss_cold, samples 1 to 3 | 0.00087 to 0.00138 | 51.35 to 51.40 | 0.019 to 0.031 | -1.11 to -1.32 uS | 127 to 381 s |
| ff_hot, nominal | 0.00022 | 51.36 | 0.0038 | -0.58 uS | 111 s |
| ff_hot, samples 1 to 3 | 0.00099 to 0.00136 | 51.37 to 51.39 | 0.008 to 0.024 | -0.51 to -0.61 uS | 102 to 146 s |

With output_core on its merged netlist, the CI run of ebae3b6 gave an error_lsb of at most 0.0028 LSB
and a best-order INL of 0.024 to 0.066 LSB over the samples, the nominal figures unchanged, in 5 to 8 s
a run.

The agreement is now as close at ss_cold and ff_hot as at tt. In the CI run of commit a00fc0d, where
the conductance at 0 C and 85 C came from a step in the transient staircase (-35 to -37 uS a side), the
model missed the transistors by 0.029 to 0.056 LSB there (design notes, "Output conductance at 0 C and
85 C").

An ideal 6-bit quantiser of the same tone gives 51.36 dBc, so the SFDR is set by quantisation at every
corner. In the same CI run the planted fault tests/faults/crossed_lanes.patch (cell 2's weight-16 and
weight-4 lanes crossed at the top level) gave sfdr_dbc between 13.24 and 13.25 in all 9 runs, so the
sfdr row caught it. An earlier run of the same bench at tt, nominal, with the fault gave error_lsb
0.00020, so the model still agrees with the transistors there.
