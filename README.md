# Pailine

Pailine is a 6-bit, 16 GS/s current-steering DAC in IHP SG13G2 for the PAM-4 and PAM-8 modulator driver of
an optical transmitter. It is specified to swing at least 1.6 Vpp differential into back-terminated 50 ohm lines from one
3.3 V supply (3.135 to 3.465 V) over 0 to 85 C.

The DAC is a distributed segmented design after "A 6-bit Segmented DAC Architecture With up to 56-GHz
Sampling Clock and 6-Vpp Differential Swing" (Balteanu, Schvan and Voinigescu, IEEE Transactions on
Microwave Theory and Techniques, 2016, sections II and III), with three cells in place of seven. Each cell
holds three current-steering stages weighted 16, 4 and 1, so the 63 units of a code are spread over a short
artificial line. Cell k is clocked and fed (k-1) t_d after cell 1, where t_d = 7.6 ps is the measured delay
of one line section with the cells on it, so the cell currents add in phase at the far-end load and the
backward wave dies in the near-end termination.

## Block diagram

One side of the differential line is drawn. The other side is the same, with its own termination.

```
             clk1, lanes of cell 1    clk2, lanes of cell 2    clk3, lanes of cell 3
                     |                        |                        |
               +-----------+            +-----------+            +-----------+
               |  cell 1   |            |  cell 2   |            |  cell 3   |
               +-----------+            +-----------+            +-----------+
                     | tap1                   | tap2                   | tap3
 VDD--R_T--L/2-------+--------- L ------------+--------- L ------------+-------L/2---o out --- 50 ohm to VDD

 cell:  clock_buffer -> retimer (x3) -> lane_driver_x16 / _x4 / _x1 -> output_core -> tap
 bias:  iref -> mirror -> vtail, vcg, vbn;  supply divider -> vcas  (shared by the cells)
```

## Results

In every transistor run below, output_core is simulated in all three cells from its drawn layout, as
Magic's C-only extraction with each group of parallel copies merged into one instance with m
(benches/merge_devices.py, design notes "Merged extractions"), and every other block from its schematic.
The retimer, the clock buffer and the lane drivers are drawn too, and pass their own configurations, but
the whole circuit does not take their extraction yet ("Drawn blocks" below). Model rows come from the
timed real-number model with the parameters of the same corner and sample, and the logic and flow rows
from the encoder. The table is made by tools/results_table.py from the values of `signoff run
signoff/pailine.toml` in the CI run of 2026-12-21 on a clean clone (commit 881fb2d), with every row of
the specification, the project's rows and the margin targets. Worst is taken over the corners and
mismatch samples that the row names, and the margin is the worst figure's distance from its limit as a
share of the limit (none for a zero limit). The logic rows have no corner, and the flow's slacks name
the Liberty corner that gave them. signoff's own table says "on the schematic" for every row, although
output_core is extracted in those runs, and signoff/pending keeps this as a tool item. The run ended
SIGNOFF OPEN: every item that failed is on signoff/pending (the overshoot, ripple and setup-margin
targets). The same run caught all three planted faults of this configuration: the stuck lane (cell 3's
weight-1 lane tied off at a CML low) by step_error at 1.40 LSB, the crossed lanes (cell 2's weight-16
and weight-4 lanes crossed at the top level) by sfdr at 13.23 dBc in all 9 runs, and the uncentred
encoder map by logic_bench with 381,677 failed checks. A second CI run, on commit 810a3c7, which changes
only the lane drivers' bench, gave the same pailine figures.

| Row | Limit | Worst | Unit | Where | Margin | View | Status |
|---|---|---|---|---|---|---|---|
| full-scale differential swing, codes 0 and 63 each held four symbols at 16 GS/s, whole circuit | at least 1.6 | 1.7885 | V | ss_cold sample 2 | 11.8% | extracted output_core, schematic for the rest | met |
| DNL over all 64 codes before any cell-order calibration | at most 0.5 | 0.11176 | LSB | ss_cold sample 2 | 77.6% | extracted output_core, schematic for the rest | met |
| INL against the line through codes 0 and 63, before any cell-order calibration | at most 0.7 | 0.070652 | LSB | ff_hot sample 2 | 89.9% | extracted output_core, schematic for the rest | met |
| worst differential S22 up to 12 GHz at codes 0, 31 and 63 | at most -10 | -18.171 | dB | ss_cold sample 2 | 81.7% | extracted output_core, schematic for the rest | met |
| PAM-4 ratio level mismatch on codes 0, 21, 42 and 63 over 64 PRBS7 symbols at 16 GBd | at least 0.95 | 0.97721 |  | tt sample 2 | 2.9% | extracted output_core, schematic for the rest | met |
| supply power at full-scale swing, terminations included | at most 750 | 470.56 | mW | tt | 37.3% | extracted output_core, schematic for the rest | met |
| whole circuit stepped through all 64 codes at 16 GS/s; a code is wrong when its settled level lies more than 1 LSB from the line through codes 0 and 63 | at most 0 | 0 | codes | tt | n/a (zero limit) | extracted output_core, schematic for the rest | met |
| PAM-4 symbols decided wrongly at the eye centre, whole circuit | at most 0 | 0 | symbols | tt sample 1 | n/a (zero limit) | extracted output_core, schematic for the rest | met |
| largest HBT collector-emitter voltage at any of the 64 static codes | at most 1.6 | 1.4462 | V | ss_cold sample 5 | 9.6% | extracted output_core, schematic for the rest | met |
| largest collector-emitter voltage of any HBT during the full-scale run, whole circuit | at most 1.6 | 1.4477 | V | ss_cold sample 2 | 9.5% | extracted output_core, schematic for the rest | met |
| -3 dB frequency of the transimpedance from the first cell's tap to the load, every cell's transistors on the line, code 31 | at least 24 | 31.497 | GHz | ss_cold sample 2 | 31.2% | extracted output_core, schematic for the rest | met |
| largest difference between the model's level and the transistors' level at any code, same mismatch sample | at most 0.2 | 0.0035402 | LSB | ff_hot sample 3 | 98.2% | model | met |
| SFDR of a 1.9 GHz tone at 16 GS/s, model with the corner's parameters | at least 38 | 51.367 | dBc | ss_cold sample 1 | 35.2% | model | met |
| failed checks of the self-checking lane-map bench around the model | at most 0 | 0 | checks | no corner | n/a (zero limit) | logic | met |
| output bits unknown after reset, in Icarus | at most 0 | 0 | bits | no corner | n/a (zero limit) | logic | met |
| worst setup slack of the routed lane-map block at the slow and fast corners with a 5% derate | at least 0 | 0.0902 | ns | slow Liberty corner | n/a (zero limit) | routed logic | met |
| worst hold slack of the routed lane-map block at the slow and fast corners with a 5% derate | at least 0 | 0.0228 | ns | fast Liberty corner | n/a (zero limit) | routed logic | met |
| detailed-route DRC and antenna violations of the routed lane-map block | at most 0 | 0 | violations | no corner | n/a (zero limit) | routed logic | met |
| INL after choosing the best cell order for each code, model | at most 0.5 | 0.004732 | LSB | ss_cold | 99.1% | model | met (stretch) |
| symbol rate times Vpp squared over 8 Z0 PDC, at full-scale swing | no limit | 0.13994 | GBd | tt |  | extracted output_core, schematic for the rest | measured |
| largest VCE of the lane-driver output followers over the 64 codes | at most 1.6 | 1.2988 | V | ss_cold sample 1 | 18.8% | extracted output_core, schematic for the rest | met |
| largest VCE of the steering pairs over the 64 codes | at most 1.6 | 1.269 | V | ss_cold sample 1 | 20.7% | extracted output_core, schematic for the rest | met |
| largest VCE of the output cascodes over the 64 codes | at most 1.6 | 1.4462 | V | ss_cold sample 5 | 9.6% | extracted output_core, schematic for the rest | met |
| largest sg13_lv drain-source voltage over the 64 codes | at most 1.32 | 0.37271 | V | ss_cold sample 5 | 71.8% | extracted output_core, schematic for the rest | met |
| largest sg13_lv drain-gate voltage over the 64 codes | at most 1.32 | 0.28167 | V | ss_cold sample 3 | 78.7% | extracted output_core, schematic for the rest | met |
| largest sg13_lv drain-source voltage while VDD ramps from 0 V to 3.465 V in 100 ns and iref arrives 200 ns later | at most 1.32 | 1.1462 | V | ss_cold | 13.2% | extracted output_core, schematic for the rest | met |
| largest sg13_lv drain-gate voltage during the same start-up | at most 1.32 | 0.60256 | V | ff_hot | 54.4% | extracted output_core, schematic for the rest | met |
| largest HBT collector-emitter voltage during the same start-up | at most 1.6 | 1.5376 | V | ss_cold | 3.9% | extracted output_core, schematic for the rest | met |
| bits retimed wrongly by three retimers on one clock buffer at 16 Gb/s | at most 0 | 0 | bits | tt sample 1 | n/a (zero limit) | extracted output_core, schematic for the rest | met |
| smallest VCE of any retimer HBT while retiming at 16 Gb/s | at least 0.45 | 0.50932 | V | ff_hot sample 1 | 13.2% | extracted output_core, schematic for the rest | met |
| mean differential at the clock pair's gates over the last warm-up symbol, as a share of the clock amplitude | at most 5 | 0.05434 | % | ss_cold sample 2 | 98.9% | extracted output_core, schematic for the rest | met |
| difference between the two full-scale hold pairs | at most 1 | 0.20399 | % | ff_hot sample 2 | 79.6% | extracted output_core, schematic for the rest | met |
| smallest VCE of any retimer HBT during the full-scale run, whole circuit | at least 0.45 | 0.50799 | V | ff_hot sample 1 | 12.9% | extracted output_core, schematic for the rest | met |
| largest sg13_lv drain-source voltage during the full-scale run, whole circuit | at most 1.32 | 1.1836 | V | ff_hot sample 1 | 10.3% | extracted output_core, schematic for the rest | met |
| largest sg13_lv drain-gate voltage during the full-scale run, whole circuit | at most 1.32 | 0.66867 | V | ff_hot sample 1 | 49.3% | extracted output_core, schematic for the rest | met |
| largest error of one code step on the whole-circuit staircase, so that a stuck lane shows | at most 0.5 | 0.32783 | LSB | tt | 34.4% | extracted output_core, schematic for the rest | met |
| group delay from cell 1's tap to the load less that from cell 2's, 0.5 to 8 GHz, within 1 ps of the t_d that the benches give the cells' inputs (7.6 ps) | at least 6.6 and at most 8.6 | 7.7679 | ps | ff_hot sample 1 | 9.7% | extracted output_core, schematic for the rest | met |
| group delay from cell 2's tap to the load less that from cell 3's, 0.5 to 8 GHz, within 1 ps of the benches' t_d (7.6 ps) | at least 6.6 and at most 8.6 | 7.9478 | ps | ss_cold sample 2 | 7.6% | extracted output_core, schematic for the rest | met |
| bits retimed wrongly at 16 Gb/s with the lane levels 100 mV above VDD, the end of the lanes' common-mode range | at most 0 | 0 | bits | ss_cold sample 1 | n/a (zero limit) | extracted output_core, schematic for the rest | met |
| smallest VCE of any retimer HBT at 16 Gb/s with the lane levels 100 mV above VDD | at least 0.45 | 0.48224 | V | ff_hot sample 1 | 7.2% | extracted output_core, schematic for the rest | met |
| bits retimed wrongly at 16 Gb/s with the lane levels 100 mV below VDD, the end of the lanes' common-mode range | at most 0 | 0 | bits | ss_cold sample 1 | n/a (zero limit) | extracted output_core, schematic for the rest | met |
| smallest VCE of any retimer HBT at 16 Gb/s with the lane levels 100 mV below VDD | at least 0.45 | 0.50931 | V | ff_hot sample 1 | 13.2% | extracted output_core, schematic for the rest | met |
| PAM-4 ratio level mismatch, margin target | at least 0.97 | 0.97721 |  | tt sample 2 | 0.7% | extracted output_core, schematic for the rest | met |
| smallest VCE of any retimer HBT while retiming at 16 Gb/s, margin target | at least 0.5 | 0.50932 | V | ff_hot sample 1 | 1.9% | extracted output_core, schematic for the rest | met |
| smallest VCE of any retimer HBT during the full-scale run, margin target | at least 0.5 | 0.50799 | V | ff_hot sample 1 | 1.6% | extracted output_core, schematic for the rest | met |
| overshoot of the full-scale edges beyond the settled level, as a share of the step | at most 10 | 21.576 | % | ff_hot sample 2 | -115.8% | extracted output_core, schematic for the rest | not met |
| peak-to-peak ripple on the held full-scale levels | at most 15 | 37.935 | mV | ss_cold sample 1 | -152.9% | extracted output_core, schematic for the rest | not met |
| largest HBT collector-emitter voltage during start-up, margin target | at most 1.55 | 1.5376 | V | ss_cold | 0.8% | extracted output_core, schematic for the rest | met |
| largest sg13_lv drain-source voltage during the full-scale run, margin target | at most 1.2 | 1.1836 | V | ff_hot sample 1 | 1.4% | extracted output_core, schematic for the rest | met |
| worst setup slack of the routed lane-map block at the slow corner with a 5% derate, margin target | at least 0.1 | 0.0902 | ns | slow Liberty corner | -9.8% | routed logic | not met |

Every row of the specification and every project row is met. Of the margin targets, RLM (worst 0.974 at
tt sample 2), both retimer VCE targets (0.510 V at ff_hot), the start-up VCE (1.538 V) and the
full-scale sg13_lv VDS (1.168 V) are met. Overshoot (21.4%), ripple (32.9 mV) and the encoder's setup
margin (0.090 ns) are not, and stay on signoff/pending with their attempts (design notes, "Overshoot,
ripple and the middle PAM-4 levels with the drawn core" and "Encoder setup margin at the slow corner").
The overshoot and the ripple come from the ladder's response to the steering pairs' fast current edges
and from the retimers' 32 GHz clock feedthrough. Damping the tap padding cures both, but it also takes
the line's -3 dB frequency under the specification's 24 GHz, so it was not kept.

The merged netlist draws the tail units' width and length mismatch once a stage rather than once a
finger, so its DNL and INL are about twice those of Magic's netlist with the same seeds (worst DNL 0.114
against 0.061 LSB, design notes "Mismatch of merged instances" and "Whole circuit on Magic's and the
merged netlist"). The runs without mismatch give the same figures on both netlists, the staircase's
step error within 0.002 LSB.

Nominal runs of the same CI run, without mismatch:

| Figure | Value | Bench and corner |
|---|---|---|
| full-scale swing | 1.813 Vppd (hold pairs 1.813 and 1.816) | fullscale, tt |
| supply power | 469.5 mW | fullscale, tt |
| figure of merit | 0.140 GBd | fullscale, tt |
| overshoot of the full-scale edges, held-level ripple | 18.2% of the step, 29.2 mV peak to peak | fullscale, tt |
| largest HBT VCE, smallest retimer VCE in the run | 1.432 V, 0.576 V | fullscale, tt |
| largest sg13_lv VDS and VDG in the run | 1.115 V and 0.556 V | fullscale, tt |
| latency from cell 1's lanes to the load | 82.5 ps | fullscale, tt |
| LSB, largest step error, wrong codes | 28.9 mV differential, 0.407 LSB, 0 | staircase, tt |
| bias reached (vbn, vtail, vcg, vcas) | 1.019, 0.580, 1.401, 2.705 V | fullscale, tt |
| model against transistors, SFDR at 1.902 GHz, best-order INL | 0.00020 LSB, 51.36 dBc, 0.0033 LSB | model, tt |

### Full-scale swing over the corners

The full-scale current is 63 unit currents from the tail array, and each side of the line sees the
near-end termination in parallel with the 50 ohm load. The swing is therefore 2 x 63 I_unit (R_T || 50).
The unit current comes from iref through the vtail mirror and the replica, and the termination is rppd,
so both move with the corner and partly cancel.

| Corner | Unit current (schematic, no mismatch) | R_T | Full-scale swing, worst sample (CI) | Margin on 1.6 Vppd |
|---|---|---|---|---|
| tt | 0.578 mA | 50.0 ohm | 1.813 Vppd | 13% |
| ss_cold | 0.549 mA | 53.2 ohm | 1.787 Vppd | 12% |
| ff_hot | 0.608 mA | 46.7 ohm | 1.816 Vppd | 13% |

The unit currents are from the linearity bench without mismatch on the schematic (design notes, "Unit
current off by 7%, then by 3%"), and R_T is the termination's design value at the corner's resistor
model. ss_cold keeps the least margin, because its unit current is lowest while its larger R_T gives back
only part of it.

### Drawn blocks

Six blocks are drawn, each by a short KLayout script under layout/ from the kit's PCells and its fixed
npn13G2 cell, and each has a configuration of its own that runs DRC (the kit's KLayout deck), netgen
LVS, the match of its extraction and one row on the block alone at tt, ss_cold and ff_hot with mismatch
samples. Each configuration simulates its block from Magic's C-only extraction with the parallel copies
merged, as pailine does (`make merged` writes them to build/merged/). The figures below are from the CI run
of 8db17cc, in which all four configurations ended SIGNOFF PASS (as they did in the runs of 881fb2d and
810a3c7).

The kit's deck measures the space rules beside wide lines (M1.e, M1.f and Mn.e, Mn.f of the SG13G2
Process Layout Rules) against a wide copy of the layer with shielding on, so each line's own copy shields
it, and on the lane drivers it reported none of the 22 M2.e faults that the same measure without shielding
found (design notes, "Space beside wide lines"). layout/wide_space.py measures these rules without that
shielding, and tests/test_wide_space.py (in `make test`) runs it on the six blocks' GDS, which have no such
fault, beside known cases and a planted one.

| Block | Size | Own row, worst (limit) | Planted layout fault, caught by LVS |
|---|---|---|---|
| output_core | 175.5 x 101.7 um, 17,848 um2 | stage current ratio error 0.97% (at most 4%) | one tail unit's drain left open |
| retimer | 73.6 x 78.7 um, 5,789 um2 | data phase window with no wrong bit at 16 Gb/s 41.7 ps (at least 31.25 ps), clocked by the drawn clock buffer | the master's xmasterdatan with its emitter off the data bar |
| clock_buffer | 95.2 x 100.5 um, 9,568 um2 | clock swing at the retimers 0.628 Vppd (at least 0.6), duty-cycle error 0.28% (at most 2%) | one pair unit's drain left off its line |
| lane_driver_x16 | 82.0 x 41.0 um, 3,362 um2 | swing 0.585 Vppd (at least 0.55), 20 to 80% edges 15.7 to 22.4 ps (14 to 28 ps), driven by drawn retimers | |
| lane_driver_x4 | 50.0 x 43.6 um, 2,180 um2 | swing 0.582 Vppd (at least 0.55), edges 18.7 to 28.7 ps (16 to 34 ps) | |
| lane_driver_x1 | 50.0 x 44.3 um, 2,213 um2 | swing 0.596 Vppd (at least 0.55), edges 19.5 to 30.1 ps (16 to 34 ps) | |

In output_core the 21 tail units sit in a 5 by 5 common-centroid array with the 1-unit in the centre,
the 4-unit stage on its diagonal neighbours and the 16-unit stage around them, and the steering pairs and
cascodes are mirrored about the array's axis. The retimer's master and slave are each mirrored about the
block's axis, with data in at the bottom, q out at the top and the clock from the spine side. The clock
buffer's sg13_lv pair is four units in a p, n, n, p row centred on the axis, with its cascodes,
followers, coupling MIMs and gate resistors mirrored. Each pair of followers sits over its own current
sink and drops its emitters onto the sink's drain bar, so the clock lines to the pins carry no DC.
The lane drivers' pair, followers and loads are
mirrored with the shaping MIM between the loads, and their outputs leave at the top edge, towards the
steering bases.

Only output_core is simulated from its extraction in the whole circuit so far. The retimer, the clock
buffer and the lane drivers are signed off alone, and pailine still simulates them from their
schematics, which no longer carry their own estimated wire loads, because LVS refuses ideal
capacitors. Their drawn nets are heavier than those estimates (15.9 fF on the retimer's master outputs
against 5 fF, 9.7 fF on the x16 driver's load nodes against 4 fF). Every drawn path that carries more
than 0.5 mA is within the process specification's current density (design notes, "Current density of
the drawn blocks"), and the block benches drive and load each block as the cell does. The blocks go
into pailine one kind at a time through their merged netlists, and signoff/pending keeps this as
drawn_path.

![output_core](doc/output_core.png)
![retimer](doc/retimer.png) ![clock_buffer](doc/clock_buffer.png)
![lane_driver_x16](doc/lane_driver_x16.png)

layout/picture.py draws each picture from the block's GDS (`make layout-picture`); doc/ also holds
those of the x4 and x1 drivers.

#### Cell floorplan

dac_cell itself is not drawn, so the wires between its blocks are estimated from a floorplan on the
drawn blocks' sizes and pins. output_core sits at the top, with its taps leaving upwards to the line.
The three lane drivers stand in a row under it, x16 in the middle under the inner ends of the 16-stage
base bars, x4 on the left and x1 on the right. Each retimer sits under its own driver, and the clock
buffer is turned a quarter clockwise left of the retimers, so that its outputs face them and the two
spine lines come out the same length.

```
                                  taps to the line
                        +-----------------------------------+
                        |            output_core            |
                        |  d16p    d4p  d1p  d1n  d4n  d16n |  base bars on Metal1
                        +-----------------------------------+
                           Metal4 tracks of the 4 and 1 bases
                      +---------+  +-------------+  +---------+
                      |   x4    |  |     x16     |  |   x1    |
                      +---------+  +-------------+  +---------+
                          \/            \/              \/      q pairs cross once
                    +------------++------------++------------+
 +-----------------+|   ret4     ||   ret16    ||   ret1     |
 |  clock_buffer   >====== ckp, ckn spine on Metal5 =========|
 |  (turned)       ||            ||            ||            |
 +-----------------++------------++------------++------------+
```

The wires are routed as follows:

- The spine runs on Metal5 over the retimers, 1 um wide at a 3 um pitch, and drops onto each
  retimer's own clock line. The buffer's outputs step out to it on Metal4.
- Each retimer's q pair leaves its top on the side opposite the driver input that it feeds (qp at
  the top left, the driver's inp at the bottom right), so each pair crosses once in a 10 um channel,
  on Metal5 across and Metal4 up.
- The x16 outputs rise straight onto their base bars on Metal5 over output_core, which has no Metal5
  under its output bars. The x4 and x1 outputs cross under output_core on Metal4 tracks and rise the
  same way. Each base wire ends in a via stack on the bar's nearest end.

Each wire's capacitance takes the nominal values of the kit's Magic extraction tech
(ihp-sg13g2-extract.tech, variant "()"). A wire over the substrate gets the area and perimeter
values of its layer, and over a block's metal the overlap and side-overlap values to the nearest
metal below, read from the blocks' GDS. Neighbouring wires within the tech's 8 um halo couple by its
sidewall values, counted twice between the two halves of a pair, and a crossing adds its overlap to
both nets. The table was generated by tools/floorplan.py (`$PYTHON_EXE tools/floorplan.py
--placement`, which also prints each block's place) on the blocks as drawn at commit 0f1aba9. It
replaces the earlier guesses of 30 fF a side on the spine, 15 fF from retimer to driver and 20 and
10 fF from driver to bases.

| Net | Layers | Width (um) | Length (um) | Crossings | Capacitance (fF) |
|---|---|---|---|---|---|
| ckp | Metal5, Metal4 | 1, 0.8 | 150.6, 20.9 | 0 | 16.7 |
| ckn | Metal5, Metal4 | 1, 0.8 | 152.1, 20.9 | 0 | 19.3 |
| q16p | Metal5, Metal4 | 1, 0.8 | 64.0, 10.7 | 1 | 5.7 |
| q16n | Metal5, Metal4 | 1, 0.8 | 64.0, 10.7 | 1 | 5.7 |
| q4p | Metal5, Metal4 | 1, 0.8 | 48.0, 10.7 | 1 | 4.9 |
| q4n | Metal5, Metal4 | 1, 0.8 | 50.5, 13.2 | 1 | 5.2 |
| q1p | Metal5, Metal4 | 1, 0.8 | 48.0, 10.7 | 1 | 4.9 |
| q1n | Metal5, Metal4 | 1, 0.8 | 50.5, 13.2 | 1 | 5.2 |
| s16p | Metal5 | 1 | 95.5 | 2 | 6.8 |
| s16n | Metal5 | 1 | 95.5 | 2 | 7.5 |
| s4p | Metal5, Metal4 | 1, 0.8 | 93.0, 64.7 | 1 | 12.6 |
| s4n | Metal5, Metal4 | 1, 0.8 | 93.0, 73.5 | 3 | 13.2 |
| s1p | Metal5, Metal4 | 1, 0.8 | 92.3, 65.5 | 2 | 13.0 |
| s1n | Metal5, Metal4 | 1, 0.8 | 92.3, 80.7 | 2 | 14.2 |

The two spine lines differ because ckn, 3 um higher, runs over Metal3 bars of the retimers for 40%
of its length, where ckp runs over none. The capacitors of circuits/dac_cell.sp take these values,
and so do the benches that stand in for the cell (clock_retimer, clock_drive, retimer_window and
lane_drive).

### Eyes

![PAM-4 and PAM-8 eyes at tt](doc/eye.png)

The eyes above are from `make eye` at tt on 2026-12-21 (commit 881fb2d, whose circuits are those of
the CI run above, extracted output_core merged, the other blocks from their schematics, no mismatch),
drawn by benches/post/eye.py, which made doc/eye.png. Each bench plays one period of PRBS7 after the
warm-up, 127 symbols, because the PAM-4 and PAM-8 symbol sequences both repeat every 127 symbols. The
inner eye height is 575 mV for PAM-4 and 228 mV for PAM-8, and the latency from cell 1's lanes to the
load is 81 ps. The run took 3.5 minutes of wall time on an otherwise idle machine (ngspice reported
207 s for the PAM-4 bench and 198 s for the PAM-8 bench).

## Ports

| Port | Direction | Level and use |
|---|---|---|
| vdd, vss | supply | 3.3 V (3.135 to 3.465 V), ramped in 100 ns or slower, and ground |
| iref | input | 100 uA into the pin, from a current source to vdd |
| clk1p/n, clk2p/n, clk3p/n | input | 16 GHz clock of cell k, 0.5 Vpp a side, AC coupled on chip, delayed (k-1) t_d from cell 1 (t_d = 7.6 ps, tolerated within 1 ps); its source should start at the common-mode level |
| d16_kp/n, d4_kp/n, d1_kp/n | input | lanes of weights 16, 4 and 1 of cell k, CML with a 0.3 V swing whose high level may sit from VDD - 100 mV to VDD + 100 mV, changing at the clock's falling edge and delayed like the cell's clock |
| outp, outn | output | far-end line outputs. Each needs a 50 ohm load with its DC return to VDD (a DC-blocked or grounded load saturates the output cascodes). The near-end terminations carry up to 18 mA a side |

The code is 16 n16 + 4 n4 + n1, with each count from 0 to 3. A weight used once switches in cell 2, a
weight used twice in cells 1 and 3, and three times in all cells (rtl/lane_map.sv). A lane at 1 steers its
stage's current into outn, so v(outp) - v(outn) rises with the code.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

- `make eye` runs the main job: the PAM-4 and PAM-8 eye benches at tt, side by side on one core each, and draws both eyes into build/eye/eye.png. It took 3.5 minutes on an otherwise idle 8-core machine on 2026-12-21 (ngspice reported 207 s for the PAM-4 bench and 198 s for the PAM-8 bench).
- `make check` passes the tests: the measurement scripts' tests, and beside them `signoff run` on each configuration in signoff/, pailine on 6 cores and the block configurations one after another on 2.

The project needs these tools on PATH: `signoff` (the sign-off command; only SIGNOFF PASS is signed off),
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator 5, Yosys, OpenROAD, KLayout, make and
Python 3, with the IHP SG13G2 kit under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME. `make setup` (which both commands run first) puts numpy, matplotlib and pytest from PyPI
into .venv. `make all` also draws the six drawn blocks into build/gds/ and writes their extracted netlists with the parallel copies merged into build/merged/, and `make layout-picture` draws their pictures into doc/. One bench runs alone with
`signoff sim signoff/pailine.toml BENCH --corner tt`, and `make crossed` runs each block's shortest bench
at the crossed corners and writes doc/crossed_corners.md (outside CI).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit a block; dac_cell and pailine are the levels above; line_inductor.lib models the line's spirals |
| layout/ | the KLayout scripts that draw output_core, the retimer, the clock buffer and the three lane drivers (one script for the three sizes), their shared drawing primitives (kit.py), the script that draws a block's picture, and the check of the space beside wide lines |
| rtl/ | the code-to-lane map and the registered encoder |
| model/ | the timed real-number model (Verilator) and its bench top |
| flow/ | the encoder's OpenROAD flow script, its settings, constraints and the reading of its reports |
| benches/ | ngspice decks (held_currents.sp gives one cell's operating-point currents for the wire current table, run by `make currents` outside CI), the model's command bench, the static decks' wiring generator, the merge of an extracted netlist's parallel devices, the encoder's benches (benches/logic), the d_cosim stimulus harness, stress probes, the scripts that reduce transient data, and the crossed-corner configuration |
| signoff/ | the sign-off configurations (pailine, and output_core, retimer, clock_buffer and lane_drivers alone), the locked limits and the pending list |
| tests/ | tests of the scripts, the map and the layout; tests/cases holds inputs written here, tests/faults the planted faults |
| tools/ | the run-time record that CI prints, the crossed-corner and results tables, the comparison of two sets of runs, the cell floorplan's wire estimates and the datasheet's plots |
| mk/ | make rules for the logic, the stress probes, the static wiring, the model, the flow and the layout |
| doc/ | datasheet, model and encoder notes, design review, design notes, crossed corners, run times, the transient tolerance table and the plots |
