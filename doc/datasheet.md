# Pailine datasheet

Pailine is a 6-bit, 16 GS/s current-steering DAC in IHP SG13G2 that drives the PAM-4 and PAM-8
modulator of an optical transmitter. It swings more than 1.6 Vpp differential into back-terminated
50 ohm lines from one 3.3 V supply. Three identical cells tap a lumped artificial line, and each cell
holds three HBT steering stages weighted 16, 4 and 1, so the 63 units of a code are spread over three
short sections. Cell k is clocked and fed (k-1) t_d after cell 1 (t_d = 7.6 ps, the measured section delay), so the cell currents
add in phase at the far-end load and the backward wave dies in the near-end termination.

A registered encoder takes 16 codes or symbols a word at 1 GHz and gives the 144 lane bits that the
cells play at 16 GS/s. A timed real-number model of the cells and the line, held to the transistors at
every corner, gives the spectral and calibrated figures.

## Ports

| Port | Direction | Level and use |
|---|---|---|
| vdd, vss | supply | 3.3 V (3.135 to 3.465 V), ramped in 100 ns or slower, and ground |
| iref | input | 100 uA into the pin, from a current source to vdd |
| clk1p/n, clk2p/n, clk3p/n | input | 16 GHz clock of cell k, 0.5 Vpp a side, AC coupled on chip, delayed (k-1) t_d from cell 1, t_d = 7.6 ps within 1 ps |
| d16_kp/n, d4_kp/n, d1_kp/n | input | lanes of weights 16, 4 and 1 of cell k, CML with a 0.3 V swing and its high level from VDD - 100 mV to VDD + 100 mV, changing at the clock's falling edge and delayed like the cell's clock |
| outp, outn | output | far-end line outputs, each into 50 ohm with its DC return to VDD |

The encoder's ports (clk, reset, mode, lone_cell, word, lanes) and its four-clock latency are given in
doc/encoder.md.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 3.135 to 3.465 V |
| supply ramp | VDD rises from 0 V in 100 ns or slower, and a drop and return is no faster. A supply edge of a few nanoseconds takes the clock buffer's sg13_lv pair above 1.32 V and its cascode HBTs above 1.6 V collector-emitter. |
| junction temperature range simulated | 0 to 85 C |
| reference current | 100 uA |
| load | 50 ohm a side to VDD, DC coupled (a DC-blocked or grounded load saturates the output cascodes) |
| clock | 16 GHz, its source starting at its common-mode level |
| code rate | 16 GS/s, 62.5 ps a symbol |

Note that the near-end terminations carry up to 18 mA a side and the load as much again, so the load's
DC return must take it.

### Timing and levels of the cell inputs

The cells' inputs must arrive one section delay apart, because each cell's current then adds in phase
with the waves of the cells before it. The group delay from each tap to the load, averaged over 0.5 to
8 GHz with every cell on the line (outport bench, extracted output_core), is 7.53 to 7.61 ps a section
over the three corners, so t_d is 7.6 ps. The DAC tolerates a timing error of 1 ps either way between
neighbouring cells' clocks and lanes: with t_d set to 6.6 and 8.6 ps, pam4 at tt and ss_cold with 2
mismatch samples each gave no wrong symbol and an RLM of at least 0.968 (specification 0.95). Those
runs were made by hand on the extracted output_core of commit 0f1aba9 with the other blocks from their
schematics (design notes, "Section delay of the drawn line").

The lanes' high level may sit from 100 mV below to 100 mV above the DAC's VDD, for a serialiser on
another rail or an IR drop between the two. The retimer's master data pair loses VCE as the lanes rise
above VDD, and its clock pairs lose headroom as they fall. The rows lane_cm_high and lane_cm_low hold
both ends at ss_cold and ff_hot with no wrong bit and every retimer HBT at 0.45 V or more.

## Code map

The code is 16 n16 + 4 n4 + n1, with each count from 0 to 3. A weight used once switches in cell 2, a
weight used twice in cells 1 and 3, and three times in all cells. A gradient along the line then cancels
to first order. A lane at 1 steers its stage's current into outn, so v(outp) - v(outn) rises with the
code. The encoder's lone_cell field can move the lone unit of each weight to another cell for a
cell-order calibration.

## Results by corner

Every figure below is from the CI run of 2026-12-21 on a clean clone of commit 881fb2d
(`signoff run signoff/pailine.toml`, which ended SIGNOFF OPEN with only margin targets on signoff/pending), and
a second CI run on commit 810a3c7 gave the same figures. Each cell is the worst value over the
mismatch samples that the row names at that corner, read from that run's values.csv by
tools/corner_table.py. The corners are tt (27 C, 3.3 V), ss_cold (slow MOS and HBT, wcs passives, 0 C,
3.135 V) and ff_hot (fast, bcs passives, 85 C, 3.465 V). Every specification row and every project row
is met, and three margin targets are not (below).

### Static, transistors (extracted output_core, merged, other blocks from schematic)

DNL, INL and the stress rows take 10 mismatch samples at each corner, the others 2. Power is stated at
tt without mismatch.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| swing | at least 1.6 | V | 1.814 | 1.789 | 1.817 |
| dnl | at most 0.5 | LSB | 0.1101 | 0.1118 | 0.1107 |
| inl | at most 0.7 | LSB | 0.06733 | 0.06494 | 0.07065 |
| return_loss | at most -10 | dB | -22.23 | -18.17 | -20.97 |
| line_cutoff | at least 24 | GHz | 33.77 | 31.5 | 36.31 |
| section_delay_first | at least 6.6 and at most 8.6 | ps | 7.479 | 7.245 | 7.768 |
| section_delay_second | at least 6.6 and at most 8.6 | ps | 7.611 | 7.948 | 7.273 |
| power | at most 750 | mW | 470.6 |  |  |
| vce_codes | at most 1.6 | V | 1.437 | 1.446 | 1.404 |
| vce_followers | at most 1.6 | V | 1.253 | 1.299 | 1.183 |
| vce_steering | at most 1.6 | V | 1.18 | 1.269 | 1.065 |
| vce_cascodes | at most 1.6 | V | 1.437 | 1.446 | 1.404 |
| lv_vds_codes | at most 1.32 | V | 0.3579 | 0.3727 | 0.3447 |
| lv_vdg_codes | at most 1.32 | V | 0.2546 | 0.2817 | 0.2509 |

The largest DNL steps are at codes 16, 32 and 48, where the weight-16 count changes and every weight-4
and weight-1 lane switches, so the tail units' mismatch shows most there. The INL stays under 0.08 LSB
at every corner. output_core is simulated from Magic's extraction with its parallel copies merged into
one instance with m, and the kit draws such an instance's width and length mismatch once rather than once
a finger, so DNL and INL are about twice those of Magic's own netlist with the same seeds (0.061 and
0.033 LSB at worst there, design notes "Mismatch of merged instances").

![DNL and INL over the codes](linearity.png)

The worst return loss is at ss_cold, where the wcs resistor corner puts the terminations at about
53 ohm.

![Differential S22 at codes 0, 31 and 63](return_loss.png)

### Dynamic, transistors (whole circuit, extracted output_core, merged)

Each whole-circuit run has the lane map in d_cosim with Icarus, 50 ohm sources with 15 ps edges and
every cell's clock and lanes delayed by (k-1) t_d. PAM-4 and the full-scale rows take 2 samples at each
corner. The start-up rows are taken while VDD ramps from 0 V to 3.465 V in 100 ns and iref arrives
200 ns later. The figure of merit is the symbol rate times the differential swing squared over
8 x 100 ohm x the supply power, at tt.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pam4_rlm | at least 0.95 |  | 0.9772 | 0.9835 | 0.9904 |
| function | at most 0 | symbols | 0 | 0 | 0 |
| function_typical | at most 0 | codes | 0 |  |  |
| step_error | at most 0.5 | LSB | 0.3278 |  |  |
| vce_run | at most 1.6 | V | 1.438 | 1.448 | 1.395 |
| hold_pairs | at most 1 | % | 0.1333 | 0.1842 | 0.204 |
| retimer_vce_run | at least 0.45 | V | 0.5594 | 0.5858 | 0.508 |
| lv_vds_run | at most 1.32 | V | 1.135 | 1.099 | 1.184 |
| lv_vdg_run | at most 1.32 | V | 0.558 | 0.4714 | 0.6687 |
| retimer_function | at most 0 | bits | 0 | 0 | 0 |
| retimer_vce | at least 0.45 | V | 0.5618 | 0.5886 | 0.5093 |
| clock_offset | at most 5 | % | 0.009449 | 0.05434 | 0.01107 |
| lane_cm_high_function | at most 0 | bits |  | 0 | 0 |
| lane_cm_high_vce | at least 0.45 | V |  | 0.5558 | 0.4822 |
| lane_cm_low_function | at most 0 | bits |  | 0 | 0 |
| lane_cm_low_vce | at least 0.45 | V |  | 0.5885 | 0.5093 |
| startup_lv_vds | at most 1.32 | V |  | 1.146 | 1.126 |
| startup_lv_vdg | at most 1.32 | V |  | 0.582 | 0.6026 |
| startup_vce | at most 1.6 | V |  | 1.538 | 1.346 |
| fom | no limit | GBd | 0.1399 |  |  |

![PAM-4 eye at tt, mismatch sample 1](eye_pam4.png)

The PAM-4 eye above is from the same CI run (pam4 bench, tt, sample 1, 63 symbols after warm-up, inner
eye 593 mV, latency 80.5 ps), drawn by tools/datasheet_plots.py. The
eyes below are from `make eye` at tt without mismatch on commit 881fb2d, the commit of the CI run
(extracted output_core, merged, one period of 127 PRBS7 symbols each). The inner eye is 575 mV for PAM-4
and 228 mV for PAM-8, and the latency from cell 1's lanes to the load 81 ps.

![PAM-4 and PAM-8 eyes at tt](eye.png)

### Margin targets

The project holds these tighter rows beside the specification's and its own, so that drawing more of the
cell can't take a row to its edge unseen. Overshoot, ripple and the encoder's setup margin miss after
their recorded attempts (design notes) and stay on signoff/pending.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| rlm_margin | at least 0.97 |  | 0.9772 | 0.9835 | 0.9904 |
| retimer_vce_margin | at least 0.5 | V | 0.5618 | 0.5886 | 0.5093 |
| retimer_vce_run_margin | at least 0.5 | V | 0.5594 | 0.5858 | 0.508 |
| overshoot | at most 10 | % | 18.63 | 14.55 | 21.58 |
| ripple | at most 15 | mV | 37.01 | 37.94 | 37.85 |
| startup_vce_margin | at most 1.55 | V |  | 1.538 | 1.346 |
| lv_vds_run_margin | at most 1.2 | V | 1.135 | 1.099 | 1.184 |
| setup_margin | at least 0.1 | ns | 0.0902 |  |  |

### Model

The timed real-number model (doc/model.md) takes each corner's and sample's lane currents, output
conductance, termination and section resistance from one ngspice run of the static circuit with the
extracted output_core, and is compared with that run's 64 levels. The SFDR is of a full-scale tone of
487 cycles in 4096 symbols (1.902 GHz at 16 GS/s), and an ideal 6-bit quantiser gives 51.36 dBc for it.
Agreement and SFDR take 3 samples at each corner, and the stretch row inl_best_order is taken without
mismatch.

| Row | Limit | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| model_agreement | at most 0.2 | LSB | 0.002183 | 0.002978 | 0.00354 |
| sfdr | at least 38 | dBc | 51.37 | 51.37 | 51.38 |
| inl_best_order | at most 0.5 | LSB | 0.00334 | 0.004732 | 0.003803 |

In the mismatch samples of the same run the best-order INL lies between 0.024 and 0.066 LSB, on the merged
netlist (0.008 to 0.031 LSB on Magic's netlist in the runs of doc/model.md).

### Encoder

The encoder rows have no transistor corner. logic_bench runs the encoder and the model (ideal
parameters) in Verilator over 749,209 checks, reset_test runs the encoder in Icarus, and the flow takes
it through OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5%
derate. Setup is worst at the slow corner and hold at the fast corner.

| Row | Limit | Unit | Value |
|---|---|---|---|
| logic_bench | at most 0 | checks | 0 |
| reset | at most 0 | bits | 0 |
| setup_slack | at least 0 | ns | 0.0902 |
| hold_slack | at least 0 | ns | 0.0228 |
| route_violations | at most 0 | violations | 0 |

### Schematic against extracted core

Two benches were run at tt without mismatch on the schematic (`signoff sim --schematic`) and on the
extracted core when output_core was drawn (design notes, "Output core layout").

| Bench and figure | Schematic | Extracted core |
|---|---|---|
| linearity, DNL and INL | 0.0041 and 0.0033 LSB | 0.0041 and 0.0033 LSB |
| linearity, DC swing | 1.8203 Vppd | 1.8203 Vppd |
| fullscale, swing | 1.818 Vppd | 1.8193 Vppd |
| fullscale, largest HBT VCE | 1.4758 V | 1.4806 V |
| fullscale, power | 470.26 mW | 470.24 mW |

## Power by block

Currents from the 3.3 V supply at tt, mismatch sample 1 of the same CI run. The output cores' current
flows through the terminations and the loads, which return it to the supply.

| Block | Current | Power | Bench |
|---|---|---|---|
| output cores, 3 | 37.6 mA | 124.0 mW | linearity (current through the taps at code 0) |
| lane drivers and bias | 37.1 mA | 122.4 mW | linearity (supply at code 0 less the cores) |
| clock buffers, 3 | 35.6 mA | 117.5 mW | clock_retimer (one buffer, 11.87 mA) |
| retimers, 9 | 37.6 mA | 124.0 mW | clock_retimer (one retimer, 4.17 mA) |
| sum | 147.9 mA | 487.9 mW | |
| whole circuit | 147.3 mA | 486.2 mW | fullscale |

Without mismatch, fullscale gives 470.6 mW at tt, the figure that the power row holds. The figure of
merit is 0.140 GBd at 1.815 Vppd.

## Layout

Six blocks are drawn by short KLayout scripts from the kit's PCells and its fixed npn13G2 cell, and each
passes DRC in the kit's KLayout deck, netgen LVS, Magic's C-only extraction and a row of its own in its
own configuration, on the same merged netlists as the whole circuit (the figures are from the CI run
above, in which all four block configurations passed). Each also has no fault of the space rules beside
wide lines on Metal1 to Metal5 (M1.e, M1.f, Mn.e and Mn.f of the SG13G2 Process Layout Rules). The
kit's deck can miss these faults, so the project's own check, layout/wide_space.py, measures them in
`make test`.

| Block | Size | Area | Simulated in the whole circuit from |
|---|---|---|---|
| output_core | 175.5 x 101.7 um | 17,848 um2 | its merged extraction, in all three cells |
| retimer | 73.6 x 78.7 um | 5,789 um2 | its schematic, without its estimated wire loads |
| clock_buffer | 95.2 x 100.5 um | 9,568 um2 | its schematic, without its estimated wire loads |
| lane_driver_x16 | 82.0 x 41.0 um | 3,362 um2 | its schematic, without its estimated wire loads |
| lane_driver_x4 | 50.0 x 43.6 um | 2,180 um2 | its schematic, without its estimated wire loads |
| lane_driver_x1 | 50.0 x 44.3 um | 2,213 um2 | its schematic, without its estimated wire loads |

Nine retimers, three clock buffers and three drivers of each size make 157,614 um2 of drawn blocks
in the three cells, before the line, the bias block and the wiring between blocks.

![output_core as drawn](output_core.png)

output_core's 21 tail units sit in a 5 by 5 common-centroid array, and the steering pairs and cascodes are
mirrored about the array's axis. The retimer, the clock buffer and the lane drivers are mirrored about
their own axes, and the clock buffer's sg13_lv pair is interdigitated about it (README, "Drawn blocks").

## Changes from the seven-cell form

Pailine follows the distributed segmented DAC of "A 6-bit Segmented DAC Architecture With up to 56-GHz
Sampling Clock and 6-Vpp Differential Swing" (sections II and III). There, 2i - 1 = 7 identical cells tap
an output transmission line, each cell holds two steering stages in an 8:1 ratio, and 14 data lanes
carry the three MSBs and the three LSBs, each segmented over the seven cells. We changed the following.

| Seven-cell form | Pailine | Reason |
|---|---|---|
| 7 cells, 2 stages each (8:1), 14 lanes | 3 cells, 3 stages each (16:4:1), 9 lanes | The code is read as three base-4 digits, and each digit's count of 0 to 3 is spread over the three cells. Three cells need only two sections between the first and the last tap, where seven need six, so the loss between the first and last cell's currents (section III) and the die length shrink with them. |
| Cells fill in a fixed order | Centred map: a count of 1 in cell 2, a count of 2 in cells 1 and 3 | A gradient along the line (series loss, tail current) cancels to first order for every count, because the outer cells always switch as a pair about the middle one. |
| Transmission-line sections of 660 um on the top metal | Lumped LC sections: spiral inductors of 375 pH (187.5 pH at the ends) and cap_cmim padding to 150 fF a tap | At 16 GS/s the cell is small next to a wavelength, so a lumped line of 50 ohm with a 42 GHz cutoff is enough and is much shorter. The loss is about 0.05 dB a section at 1.9 GHz. |
| 3 V a side into 50 ohm from 2.5, 3.3 and 5.7 V supplies | 1.6 Vpp differential from one 3.3 V supply | The modulator needs 1.6 Vppd, and one supply is what the transmitter chip offers. The npn13G2 BVCEO (1.6 V typical, 1.4 V minimum) then bounds every HBT's VCE, so the output cascodes take their base from a divider across the supply instead of a fixed drop. |
| Loss between cells compensated from the LSBs | A per-weight cell-order choice in the encoder, and the model's best-order INL | With three cells the line loss at 1.9 GHz is small, and the remaining static error is unit mismatch, which a choice of the cell that takes a lone unit can trim. |
| HBT tail currents | 21-unit sg13_lv tail array under sg13_hv common-gate devices, in common centroid | The sg13_lv units match to about 1% each, and the sg13_hv device holds their drains near 0.35 V while the steering emitters move and while iref is absent at start-up. |

## Open items

Every row of the specification is met in the CI run above, stretch rows included, and no row is out of
reach. These stay open in signoff/pending:
- Overshoot of the full-scale edges (21.6% at ff_hot, target 10%) and ripple on the held levels
  (37.9 mV at ss_cold, target 15 mV). The one change that met both, damping the tap padding, takes the
  line's -3 dB frequency under 24 GHz. The ripple rose from 32.9 mV when the wires between blocks took
  the cell floorplan's smaller estimates (design notes, "Ripple with the floorplan's wire estimates").
- The encoder's setup margin, 0.090 ns at the slow corner against a target of 0.10 ns.
- The retimer, the clock buffer and the lane drivers are drawn and pass alone, but the whole circuit
  still simulates them from their schematics.
- signoff's table labels every pailine row "on the schematic", although output_core is simulated from
  its extraction in those runs.

CI took 10.2 minutes on 8 cores (doc/runtimes.md). RLM at tt (0.977 against the target of 0.97 and the
specification's 0.95), the smallest retimer VCE in the full-scale run (0.508 V at ff_hot against the
target of 0.50 V) and the start-up VCE (1.538 V against 1.55 V) hold with the least margin.
