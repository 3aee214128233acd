# Pailine

Pailine is a 6-bit, 16 GS/s current-steering DAC in IHP SG13G2 for the PAM-4 and PAM-8 modulator driver of
an optical transmitter. It is specified to swing at least 1.6 Vpp differential into back-terminated 50 ohm lines from one
3.3 V supply (3.135 to 3.465 V) over 0 to 85 C.

The DAC is a distributed segmented design after "A 6-bit Segmented DAC Architecture With up to 56-GHz
Sampling Clock and 6-Vpp Differential Swing" (Balteanu, Schvan and Voinigescu, IEEE Transactions on
Microwave Theory and Techniques, 2016, sections II and III), with three cells in place of seven. Each cell
holds three current-steering stages weighted 16, 4 and 1, so the 63 units of a code are spread over a short
artificial line. Cell k is clocked and fed (k-1) t_d after cell 1, where t_d = 7.5 ps is the delay of one
line section, so the cell currents add in phase at the far-end load and the backward wave dies in the
near-end termination.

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

Every figure below is from the schematic (no layout is drawn yet). The table is signoff's specification
table from `signoff run signoff/pailine.toml` in the CI run of 2026-12-20, which ended SIGNOFF OPEN. Worst is
taken over the corners and mismatch samples that the row names. A row marked not measured has a bench whose
mismatch runs lost their operating point, or a part that is not built yet; signoff/pending gives the reason
for each, and the nominal figures below stand in until then.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale differential swing, codes 0 and 63 each held four symbols at 16 GS/s, whole circuit | at least 1.6 |  | V |  |  |  | not measured |
| DNL over all 64 codes before any cell-order calibration | at most 0.5 |  | LSB |  |  |  | not measured |
| INL against the line through codes 0 and 63, before any cell-order calibration | at most 0.7 |  | LSB |  |  |  | not measured |
| worst differential S22 up to 12 GHz at codes 0, 31 and 63 | at most -10 | -17.362 | dB | ss_cold sample 1 | -23.679 | -17.362 | met on the schematic |
| PAM-4 ratio level mismatch on codes 0, 21, 42 and 63 over 64 PRBS7 symbols at 16 GBd | at least 0.95 |  |  |  |  |  | not measured |
| supply power at full-scale swing, terminations included | at most 750 | 470.26 | mW | tt | 470.26 | 470.26 | met on the schematic |
| whole circuit stepped through all 64 codes at 16 GS/s; a code is wrong when its settled level lies more than 1 LSB from the line through codes 0 and 63 | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| PAM-4 symbols decided wrongly at the eye centre, whole circuit | at most 0 |  | symbols |  |  |  | not measured |
| largest HBT collector-emitter voltage at any of the 64 static codes | at most 1.6 |  | V |  |  |  | not measured |
| largest collector-emitter voltage of any HBT during the full-scale run, whole circuit | at most 1.6 |  | V |  |  |  | not measured |
| -3 dB frequency of the transimpedance from the first cell's tap to the load, every cell's transistors on the line, code 31 | at least 24 | 29.055 | GHz | ss_cold sample 1 | 29.055 | 35.113 | met on the schematic |
| largest difference between the model's level and the transistors' level at any code, same mismatch sample | at most 0.2 |  | LSB |  |  |  | not measured |
| SFDR of a 1.9 GHz tone at 16 GS/s, model with the corner's parameters | at least 38 |  | dBc |  |  |  | not measured |
| failed checks of the self-checking lane-map bench around the model | at most 0 |  | checks |  |  |  | not measured |
| output bits unknown after reset, in Icarus | at most 0 |  | bits |  |  |  | not measured |
| worst setup slack of the routed lane-map block at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed lane-map block at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route DRC and antenna violations of the routed lane-map block | at most 0 |  | violations |  |  |  | not measured |
| INL after choosing the best cell order for each code, model | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| symbol rate times Vpp squared over 8 Z0 PDC, at full-scale swing | no limit | 0.28109 | GBd | tt | 0.28109 | 0.28109 | measured on the schematic (stretch) |
| largest VCE of the lane-driver output followers over the 64 codes | at most 1.6 |  | V |  |  |  | not measured |
| largest VCE of the steering pairs over the 64 codes | at most 1.6 |  | V |  |  |  | not measured |
| largest VCE of the output cascodes over the 64 codes | at most 1.6 |  | V |  |  |  | not measured |
| largest sg13_lv drain-source voltage over the 64 codes | at most 1.32 |  | V |  |  |  | not measured |
| largest sg13_lv drain-gate voltage over the 64 codes | at most 1.32 |  | V |  |  |  | not measured |
| largest sg13_lv drain-source voltage while VDD ramps to 3.465 V and iref arrives 200 ns later | at most 1.32 | 1.1821 | V | ss_cold | 1.1584 | 1.1821 | met on the schematic |
| largest sg13_lv drain-gate voltage during the same start-up | at most 1.32 | 0.67882 | V | ff_hot | 0.66154 | 0.67882 | met on the schematic |
| largest HBT collector-emitter voltage during the same start-up | at most 1.6 | 1.5401 | V | ss_cold | 1.3374 | 1.5401 | met on the schematic |
| bits retimed wrongly by three retimers on one clock buffer at 16 Gb/s | at most 0 |  | bits |  |  |  | not measured |
| smallest VCE of any retimer HBT while retiming at 16 Gb/s | at least 0.45 |  | V |  |  |  | not measured |
| mean differential at the clock pair's gates over the last warm-up symbol, as a share of the clock amplitude | at most 5 |  | % |  |  |  | not measured |
| difference between the two full-scale hold pairs | at most 1 |  | % |  |  |  | not measured |
| smallest VCE of any retimer HBT during the full-scale run, whole circuit | at least 0.45 |  | V |  |  |  | not measured |
| largest sg13_lv drain-source voltage during the full-scale run, whole circuit | at most 1.32 |  | V |  |  |  | not measured |
| largest sg13_lv drain-gate voltage during the full-scale run, whole circuit | at most 1.32 |  | V |  |  |  | not measured |
| largest error of one code step on the whole-circuit staircase, so that a dead lane shows | at most 0.5 | 0.20777 | LSB | tt | 0.20777 | 0.20777 | met on the schematic |

Nominal runs of the same CI run, without mismatch, schematic:

| Figure | Value | Bench and corner |
|---|---|---|
| full-scale swing | 1.82 Vppd (hold pairs 1.818 and 1.819) | fullscale, tt |
| largest HBT VCE in the run | 1.48 V | fullscale, tt |
| smallest retimer VCE in the run | 0.52 V | fullscale, tt |
| largest sg13_lv VDS and VDG in the run | 1.19 V and 0.63 V | fullscale, tt |
| latency from cell 1's lanes to the load | 79 ps | fullscale and staircase, tt |
| LSB | 29.0 mV differential | staircase, tt |
| retimed bit errors, smallest retimer VCE, clock offset | 0, 0.53 V, 0.05% | clock_retimer, ss_cold (both mismatch samples) |

The linearity bench's 29 converged mismatch samples give DNL up to 0.081 LSB, INL up to 0.050 LSB and a
largest static VCE of 1.45 V. Single-corner pam4 runs made before the last bias trim gave RLM 0.959 at tt
and 0.935 at ss_cold, with no symbol errors; the ss_cold figure misses the specification's 0.95.

![PAM-4 and PAM-8 eyes at tt](doc/eye.png)

The eyes above are from `make eye` at tt on 2026-12-20 (schematic, no mismatch, 255 PRBS7 symbols each after
warm-up), drawn by benches/post/eye.py, which made doc/eye.png. The inner eye height is 542 mV for PAM-4
and 195 mV for PAM-8, and the latency from cell 1's lanes to the load is 79 ps. Full-scale edges overshoot
by about 0.35 V and settle within about 20 ps.

## Ports

| Port | Direction | Level and use |
|---|---|---|
| vdd, vss | supply | 3.3 V (3.135 to 3.465 V) and ground |
| iref | input | 100 uA into the pin, from a current source to vdd |
| clk1p/n, clk2p/n, clk3p/n | input | 16 GHz clock of cell k, 0.5 Vpp a side, AC coupled on chip, delayed (k-1) t_d from cell 1; its source should start at the common-mode level |
| d16_kp/n, d4_kp/n, d1_kp/n | input | lanes of weights 16, 4 and 1 of cell k, CML from VDD (high) to VDD - 0.3 V (low), changing at the clock's falling edge and delayed like the cell's clock |
| outp, outn | output | far-end line outputs. Each needs a 50 ohm load with its DC return to VDD (a DC-blocked or grounded load saturates the output cascodes). The near-end terminations carry up to 18 mA a side |

The code is 16 n16 + 4 n4 + n1, with each count from 0 to 3. A weight used once switches in cell 2, a
weight used twice in cells 1 and 3, and three times in all cells (rtl/lane_map.sv). A lane at 1 steers its
stage's current into outn, so v(outp) - v(outn) rises with the code.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

- `make eye` runs the main job: the PAM-4 and PAM-8 eye benches at tt, side by side on one core each, and draws both eyes into build/eye/eye.png. It took 51 minutes on an 8-core machine on 2026-12-21 (ngspice reported 3042 s for the PAM-4 bench and 2772 s for the PAM-8 bench while other runs shared the cores).
- `make check` passes the tests: the measurement scripts' tests, then `signoff run` on each configuration in signoff/.

The project needs these tools on PATH: `signoff` (the sign-off command; only SIGNOFF PASS is signed off),
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout, make and Python 3, with the IHP SG13G2 kit
under $PDK_ROOT. `make setup` (which both commands run first) puts numpy, matplotlib and pytest from PyPI
into .venv. `make all` also draws output_core (build/gds/output_core.gds). One bench runs alone with
`signoff sim signoff/pailine.toml BENCH --corner tt`, and `make crossed` runs each block's shortest bench
at the crossed corners and writes doc/crossed_corners.md (outside CI).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit a block; dac_cell and pailine are the levels above; line_inductor.lib models the line's spirals |
| layout/ | the KLayout script that draws output_core, and the one that draws its picture |
| rtl/ | the code-to-lane map |
| benches/ | ngspice decks, the d_cosim stimulus harness, stress probes, the scripts that reduce transient data, and the crossed-corner configuration |
| signoff/ | the sign-off configurations (pailine, and output_core alone), the locked limits and the pending list |
| tests/ | tests of the scripts, the map and the layout; tests/cases holds inputs written here, tests/faults the planted faults |
| tools/ | the run-time record that CI prints and the crossed-corner table |
| mk/ | make rules for the logic, the stress probes and the layout |
| doc/ | design review, design notes, crossed corners, run times, the eye plot and the layout picture |
