# Design notes

Failures met while building the first cut, each with its cause and the fix that the design now carries.
Figures are from the schematic, at the bench and corner named.

## Retimer latches under 0.45 V collector-emitter

The first retimer gave a smallest VCE of 0.438 V at tt and 0.375 V at ff_hot (clock_retimer bench). The
worst device was not a conducting one. While a latch's clock device is off, the common emitter of its idle
pair floats up to a microamp-level Vbe (about 0.62 V at ff_hot) under the top base, and the collector sits
only the swing below VDD. We added a 500 ohm rppd bleed between the data-pair and latch-pair emitters of
each latch, which keeps the idle pair near 0.2 mA at no extra supply current (0.452 V at ff_hot). The latch
swing while running was also 0.26 to 0.275 V, above its operating-point value, so the load went from 122
to 110 ohm, which gave 0.478 V at ff_hot. A held bit that disagrees with the data now loses about 12% of its
swing, so the retimer output amplitude depends slightly on the data.

## Plusargs with "=" in d_cosim

`sim_args` with `+pattern=pam4` failed because ngspice parses the `=` as a parameter. The stimulus takes a
bare plusarg (`+pam4`) and tests `eye8` before `eye`, since Icarus matches plusargs by prefix.

## Icarus and the stimulus module

A `case` on a `string` failed at run time and unpacked array parameters are not supported in Icarus. The
pattern name is a packed vector and the map uses plain `assign` statements.

## d_cosim delay

A d_cosim delay of 0.1 ps is below ngspice's 1 ps minimum. The model uses 1 ps and the stimulus launches
each symbol 9.5 ps early (d_cosim delay, cell-1 buffer, half the bridge edge), so that lane transitions are
centred on the falling clock edge.

## Complementary lanes from one bridge

A dac_bridge with its levels swapped steps at once instead of ramping, which put the n lanes 7.5 ps early.
The n side now comes from d_inverter models with the same delays into an ordinary bridge.

## Lost vectors after linearize

In the drive_check deck the expected-code vector vanished after `linearize`, which starts a new plot. It is
now built after `linearize`.

## Cascode base divider that would not bias

A vcas divider written as 17 rppd segments failed its operating point. Two rppd strips (290 and 1360 ohm)
replace it. Their contact resistance moves the ratio by under 2 mV over the corners.

## Linearity sweep in whole-code steps

A DC sweep of the 64 codes in steps of 1 stopped at code 2 (tt), because nine lanes flip at once and the
kit's npn13G2 self-heating returns NaN from ngspice's temperature limiter, which spreads to the bias nodes.
A decoder built from floor() also flips lanes during source stepping. The sweep now runs from 0 to 63 in
quarter-code steps, with each lane level blended linearly between whole codes, and only whole codes are
measured. At ss_cold and ff_hot many points still fall back to gmin stepping, so those runs take 3 to 5
minutes (linearity bench, schematic).

## Unit current off by 7%, then by 3%

The vtail mirror's sink sat at 2.2 V drain-source against the reference's 1.0 V, so the unit current was
7% high. A level device in the mirror fixed that. The replica's finger width then differed from the unit's,
which left it 3% low, so the replica is now two of the unit's own fingers. The unit current still moves with
the corner: 0.578 mA at tt, 0.549 mA at ss_cold and 0.608 mA at ff_hot (linearity bench, schematic, no
mismatch).

## Termination and tap padding

The first output line ignored the rppd contact resistance (35 ohm um over the width at each end), so R_T was
47.8 ohm, and its padding assumed 100 fF of cell where the cell has about 46 fF a side. The strips are now
6.66 um long (50.0 ohm) and each tap is padded to 150 fF (outport bench, tt, schematic).

The drawn output_core carries more wiring than the schematic's estimates (outp and outn 31.7 fF each
against 15 fF), so each cell loads its tap with 61.4 fF at tt (outport, tt, extracted core, against about
47 fF on the schematic). The padding MIMs went from 8.26 um to 7.62 um square to keep each tap at 150 fF,
which held the cutoff at 33.9 GHz and S22 at -22.8 dB (outport, tt, extracted core, nominal models).

## Drain-gate stress printed as a negative number

The first linearity deck printed the largest drain-minus-gate voltage of the tail units, which is negative
because every gate sits above its drain, and a negative figure can meet a lone maximum by its sign alone.
The deck now prints the largest magnitude, as the stress probes of the transient decks do.

## Full-scale overshoot and PAM-4 levels at ss_cold

The first cut gave RLM 0.935 at ss_cold and 0.959 at tt (pam4 bench, schematic, no mismatch), and 0.930
at ss_cold sample 1. At ss_cold the code-21 level, where cell 2 switches alone, sat 21 mV (0.7 LSB) inside
its place while code 42 (cells 1 and 3) sat where it should, and the DC transfer was linear to 0.006 LSB.
Full-scale edges overshot by 12.8% of the step and a ripple of 27 mV peak to peak rode on every held level
(fullscale bench, tt, no mismatch).

We took the fault apart in three steps, from the smallest circuit up.

- Line alone at the ss_cold resistor and capacitor corners, with a 15 ps current step of 21 units at one
  tap and 46 fF of cell at every tap. At the eye centre (31 ps after the 50% point) the load had reached
  0.980, 0.977 and 0.936 of its final value for taps 1, 2 and 3, against 0.982, 0.992 and 0.983 at tt.
  The rppd termination is 54.8 ohm at ss_cold while the padded line is near 48 ohm, so the backward wave
  comes back from the near end with about 6% of its size, 1 t_d after a tap-1 step but 5 t_d after a
  tap-3 step, which is after the eye centre.
- Lane drivers, output cores, bias and line (without clocks and retimers), driven at retimer levels
  through 50 ohm with 15 ps edges on the pam4 bench's codes. This gave RLM 0.929 at ss_cold and 0.960 at
  tt, with code 21 again 20 mV inside, so the fault lies in this path. A step of one cell alone showed a
  13% current overshoot at the tap (tt) followed by ringing near the line's cutoff, and each tap's ringing
  reaches the load with its own phase (0.982, 0.985 and 0.950 of the final value at the eye centre for
  cells 1, 2 and 3 at ss_cold).
- Whole circuit, with each change below.

Two causes add up. The lane drivers switch the steering bases in well under 10 ps, so the cell currents
carry energy close to the line's 42 GHz cutoff, where the three taps ring differently at the load. The
termination also drifts 10% with the rppd corner while the line's Z0 moves the other way with the MIM
corner, and the reflection of the backward wave reaches the load at a different time for each tap.
Because the lane map puts a single use of a weight in cell 2 and a double use in cells 1 and 3, both show
up as a difference between the middle levels.

Attempts, on the path without clocks and retimers (RLM, schematic, no mismatch):

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| first cut | 0.960 | 0.929 | 0.987 |
| ideal 50 ohm terminations, as a probe only | | 0.953 | |
| 40 fF more on each 16-unit steering base, as a probe only | | 0.955 | |
| lane-driver load time constant 4 ps longer | | 0.956 | |
| lane-driver load time constant 8 ps longer | 0.999 | 0.976 | 0.959 |
| the same and short termination segments | | 0.978 | 0.967 |
| the same with the kit's MIM across each load pair | 0.996 | 0.987 | 0.970 |
| as above with 6 ps in place of 8 ps (as built) | | 0.974 | 0.977 |

With slower edges alone ff_hot fell, because the termination error has the other sign there (45.2 ohm
against about 52 ohm) and the ringing had been hiding it. We first built the fix with 8 ps, but then the
staircase's step error at tt rose from 0.21 to 0.503 LSB, over its 0.5 LSB row, because the foot of the
next edge reached the reading point at three quarters of a symbol (worst at the step from 31 to 32). With
6 ps it is 0.463 LSB, and ff_hot gains margin. The fix carries both changes:

- Each lane driver has a cap_cmim between its two load nodes that makes the load time constant 6 ps longer
  (13.6, 7.4 and 5.4 fF for the 16, 4 and 1 drivers).
- Each near-end termination is five rppd segments of 20 um by 0.5 um in series. The contacts, which have
  no corner, then hold 35% of the resistance, so R_T is 46.7, 50.0 and 53.2 ohm at the bcs, typical and
  wcs resistor corners instead of 45.2, 50.0 and 54.8 ohm. The current density falls to 0.9 mA/um.

Results on the whole circuit (schematic). The tt mismatch samples ran with the 8 ps loads only.

| Bench and figure | Corner and sample | Before | 8 ps | 6 ps, as built |
|---|---|---|---|---|
| pam4, RLM | ss_cold, no mismatch | 0.935 | 0.997 | 0.986 |
| pam4, RLM | ss_cold, sample 1 | 0.930 | 0.990 | 0.991 |
| pam4, RLM | ss_cold, sample 2 | | 1.000 | 0.990 |
| pam4, RLM | tt, no mismatch | 0.959 | 0.995 | 0.993 |
| pam4, RLM | tt, sample 1 | 0.951 | 0.991 | |
| pam4, RLM | tt, sample 2 | | 0.992 | |
| pam4, RLM | ff_hot, no mismatch | not converged | 0.964 | 0.973 |
| pam4, RLM | ff_hot, sample 1 | not converged | 0.965 | 0.973 |
| pam4, RLM | ff_hot, sample 2 | not converged | 0.962 | 0.968 |
| staircase, step error | tt, no mismatch | 0.21 LSB | 0.503 LSB | 0.463 LSB |
| fullscale, overshoot | tt, no mismatch | 12.8% | 10.0% | 11.0% |
| fullscale, overshoot | ss_cold, no mismatch | | 5.2% | |
| fullscale, overshoot | ff_hot, no mismatch | | 14.8% | |
| fullscale, ripple on held levels | tt, no mismatch | 27.3 mV | 13.3 mV | 15.2 mV |
| fullscale, ripple on held levels | ss_cold, no mismatch | | 14.8 mV | |
| fullscale, ripple on held levels | ff_hot, no mismatch | | 11.5 mV | |
| fullscale, swing | tt, no mismatch | 1.818 Vppd | 1.817 Vppd | 1.817 Vppd |
| fullscale, swing | ss_cold, no mismatch | | 1.792 Vppd | |
| fullscale, swing | ff_hot, no mismatch | | 1.822 Vppd | |

Symbol errors stayed at 0, codes_wrong stayed at 0, and the latency from cell 1's lanes to the load grew
by about 4 ps (83 ps at tt). The ripple is mostly at 32 GHz, twice the clock, and the slower lane-driver
loads take out about half of it. The ff_hot runs converged only with nodesets on the four bias nets and on each clock buffer's pair drains
(2.2 V) and common source (0.95 V), which the committed benches do not carry.

ff_hot keeps the least margin. There the termination is 46.7 ohm against a line near 52.6 ohm (taps of
136 fF), and with the 8 ps loads code 21 sat 11 mV outside its place. No kit resistor moves against the MIM corner, so the
rest of this error stays until the termination can follow the line, for example with a trim.
The overshoot at ff_hot is also the largest (14.8% with the 8 ps loads), against about 18% before the fix
(0.33 V on the full-scale edges at ff_hot sample 1).

Return loss and cutoff with the new terminations (outport bench, schematic):

| Corner and sample | S22 | Cutoff |
|---|---|---|
| tt, no mismatch | -22.7 dB | 32.9 GHz |
| ss_cold, no mismatch | -18.0 dB | 30.3 GHz |
| ss_cold, samples 1 and 2 | -18.1 and -17.9 dB | 30.3 and 30.4 GHz |
| ff_hot, no mismatch | -21.1 dB | 35.6 GHz |

The deck benches/cells_pam4.sp runs the path without clocks and retimers on the pam4 bench's stimulus,
and its wave goes through benches/post/pam4.py. It takes about 100 s of CPU, against about 260 s for the
pam4 bench, and gave RLM 0.974 at ss_cold and 0.977 at ff_hot with the fix (no mismatch). Its transient
limits the step to 0.5 ps, because at ss_cold it otherwise stops on a cascode with "timestep too small".

## Operating point lost in mismatch samples

With the kit's mismatch models the operating point of the whole circuit failed in every sample, at
ff_hot it failed with the nominal models too, and the clock_retimer bench failed in its tt and ff_hot
samples. Every node went to NaN after ngspice reported that the temperature limiting function received
NaN.

The circuit has a sound operating point in every case. The failure is in the search for it. Newton
starts with every node at 0 V, and on the way the thermal node of an npn13G2 (VBIC with self-heating)
turns NaN. ngspice repairs such a NaN only the first time in a process, so a second one spreads to
every node and gmin, source and transient stepping all fail. Even a single npn13G2 biased on its own
prints the notice in its first iteration. Whether a second NaN appears depends on
the path Newton takes, which is why a small change decides it. On the clock_retimer bench at ff_hot,
sample 1, mismatch on the resistors alone was enough to fail, the MOS, HBT or capacitor mismatch alone
was not, and turning resistor mismatch off in different subsets of the clock buffer and retimers passed
or failed with no pattern. We found no floating node and no bias that starts wrong.

The cure is an initial guess near the real solution. The whole-circuit, clock_retimer and linearity
benches now set `.nodeset` on the bias nets and, where a clock buffer is present, on its bias divider,
common source, drains, loads and outputs. The start-up bench powers up from 0 V and needs none. The
outport bench also goes without, because with the bias nodesets its operating points at codes 31 and
63 failed at ff_hot (sample 1), where they converge without. The values follow the corner through vdd
and sit within about 0.1 V of the solved ones:

| Net | Guess | Solved, tt nominal | Solved, ff_hot nominal |
|---|---|---|---|
| vbn | 1.02 - 0.3 (vdd - 3.3) | 1.019 | 0.960 |
| vtail | 0.58 | 0.580 | 0.562 |
| vcg | 1.40 | 1.401 | 1.320 |
| vcas | 0.824 vdd | 2.705 | 2.844 |

Op-only copies of the decks (schematic) converged with these guesses where they had failed before:

| Deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| fullscale, nominal | converges | converges | converges (failed before) |
| fullscale, mismatch seeds 1 and 2 | 2 of 2 | 2 of 2 | 2 of 2 (0 of 2 before) |
| clock_retimer, mismatch seeds 1 and 2 | 2 of 2 (0 of 2 before) | not run | 2 of 2 (0 of 2 before) |

Newton still starts with dynamic gmin stepping, which fails, and then completes true gmin stepping, so
the guess matters. Self-heating stays on in every device and no tolerance is eased. The full-scale run
at ff_hot, sample 1, gives the same figures as the earlier run with selft=0 on the clock buffer
cascodes, within 5 mV on the sg13_lv stress.

Every deck with a bias network also prints the bias it reached (bias_vbn_v and the others, from the
first point of the analysis, or from the end of the start-up run), and every deck stops with exit
code 1 and no figure when its analysis failed or stopped early. Before, a failed meas kept its old
value, so the clock_retimer deck printed zeros after a failed operating point.

The benches then ran through `signoff sim` (schematic):

| Bench | Corner and samples | Result |
|---|---|---|
| fullscale | ff_hot, nominal and samples 1 and 2 | all ran, swing 1.810 to 1.865 Vppd, VCE up to 1.437 V, retimer VCE down to 0.454 V |
| fullscale | tt, nominal | 1.818 Vppd, 470.26 mW, VCE 1.478 V, retimer VCE 0.520 V, as in the last CI run |
| clock_retimer | tt and ff_hot, samples 1 and 2 | all ran, no bit errors, retimer VCE down to 0.457 V at ff_hot |
| linearity | ff_hot and ss_cold, samples 1 to 10 | all ran, DNL up to 0.081 LSB, INL up to 0.052 LSB |
| linearity | tt, samples 1 to 10 | samples 3, 6, 7, 8 and 10 ran, samples 1, 2, 4, 5 and 9 lost their timestep (open, see below) |
| outport | ff_hot, samples 1 and 2 | both ran, S22 up to -21.5 dB, cutoff down to 34.9 GHz |
| startup | ff_hot, nominal | ran, bias at the end as at the operating point |

## Dead-lane fault that would not simulate

A copy with cell 3's weight-1 lane held at 0 at the DAC's pins lost its operating point before the bias
nodesets existed. With the nodesets, a copy whose cell 3 weight-1 inputs sat on nets of their own (the lane
left open at the top level) reached its operating point but lost its timestep at 0.8 ns, at the master clock
device of that lane's retimer, whose data bases float (staircase, tt, extracted core). A crash is no catch,
so the planted fault takes the form of the same slip that a netlist can actually show: the top-level lane
nets d1_3p and d1_3n reach no cell, and cell 3's weight-1 inputs were pasted onto the weight-4 nets. That
copy ran through and the staircase gave step_error_lsb = 2.19 and codes_wrong = 17 (tt, extracted core,
nominal models), against the limits 0.5 and 0.

## Measures that printed extra figures

In the drive_check deck, `meas` printed its own `name = value` lines, which signoff would judge as figures,
and `meas` on `v(a,b)` failed. The deck now sends `meas` output to /dev/null and measures `let` difference
vectors.

## Run times not recorded

The first CI run printed no time for any bench, because the run-time script looked for ngspice's "Total
analysis time" line, while `rusage totalcputime` at the end of a batch deck prints "Total elapsed time". The
script now reads the elapsed time, which for a single-threaded run is its CPU time while no core is shared.

## Output core layout

The output core is drawn by layout/output_core.py, which `make layout` runs in KLayout to write
build/gds/output_core.gds. Every device comes from the PDK: the nmos and nmosHV PCells of SG13_dev, and the
fixed npn13G2 cell of sg13g2_pr.gds, copied once and placed 44 times. The cell is 175.5 by 101.7 um.

![output_core as drawn](output_core.png)

The picture is made from the GDS by layout/picture.py (`make layout-picture`).

From the bottom up:

- A 5 by 5 array of the 21 tail units (sg13_lv, w=32u l=1u ng=8). The stage 1 unit is in the centre, the
  four stage 4 units on its diagonal neighbours and the 16 stage 16 units around them, so all three stages
  share one centroid. The four corners are dummies with every terminal on vss. Substrate taps run between
  the columns and at both edges.
- One M2 sink bar per stage above the array, fed by M3 tracks over the columns.
- A row with the three sg13_hv common-gate devices. Each is split into two halves mirrored about the axis
  (ng=32, 8 and 2 a half), which LVS merges into the schematic's single device.
- Three M3 tail bars, then the steering row and the cascode row of npn13G2 cells. The p side's chain (d16p,
  mid16n, outn) lies left of the axis and the n side's mirrored to the right, with stage 1 next to the axis,
  then stage 4, then stage 16. Every column of a stage and side shares one M3 mid bar, as m does in the
  schematic.
- The output bars on Metal4 and Metal5, outn on the left and outp on the right.

The extraction confirms the mirroring: each of the pairs outp/outn, mid16p/mid16n, d16p/d16n comes out
with exactly equal capacitance.

| Port | Layer | Where |
|---|---|---|
| outp, outn | Metal5 | top edge, right and left half |
| d16p, d4p, d1p | Metal1 | base bars of the steering row, left half |
| d16n, d4n, d1n | Metal1 | base bars of the steering row, right half |
| vcas | Metal1 | base bar across the cascode row |
| vcg | Metal1 | gate bar across the common-gate row |
| vtail | Metal2 | gate lines of the array, joined at both edges |
| vss | Metal3 | bar under the array, joined to every substrate tap |

### Wire widths

The wires were first sized for 1 mA per um on every metal. They are now checked against the process
specification's limits in "Current density of the drawn blocks" below, with every path over 0.5 mA.

### Checks

| Check | Result |
|---|---|
| KLayout DRC of the PDK (one thread) | no errors |
| netgen LVS against circuits/output_core.sp | match |
| extracted wiring capacitance, all nets | 767 fF (700 fF before the current-density changes) |
| planted fault (one stage 16 unit's drain left off its track) | caught by LVS |

The schematic no longer carries the estimated wire loads (coutp to csink1), because the extracted netlist
holds the drawn ones. Several of them are larger than the estimates.

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| outp, outn | 15 | 31.7 |
| mid16p, mid16n | 4 | 22.2 |
| tail16 | 8 | 128.3 |
| sink16 | 20 | 209.8 |
| tail4 | 4 | 36.3 |
| sink4 | 10 | 56.5 |

Note that the output nets carry about 17 fF more a side than the tap budget assumed, so the line's padding
capacitance can be reduced by that much once the layout is used in the whole circuit.

### Stage ratio

signoff/output_core.toml judges the core alone at tt, ss_cold and ff_hot. Its core_ratio bench powers up
the bias block and the extracted core, holds one stage's bases at VDD - 1.35 V and the others at
VDD - 1.70 V, and reads the current into outn for each stage in turn. The row limits the larger of
|I16 / (16 I1) - 1| and |I4 / (4 I1) - 1| to 4% in each of 10 mismatch samples at every corner. With the
unit sized for 1% current sigma, the ratio to the single unit has a sigma near 1.1%, so 4% leaves margin for
about 3.5 sigma.

| Corner | Samples | Largest ratio error | Where |
|---|---|---|---|
| tt | 10 | 1.03% | sample 3 |
| ss_cold | 10 | 1.15% | sample 3 |
| ff_hot | 10 | 0.86% | sample 3 |

These come from `signoff run signoff/output_core.toml` (core_ratio bench, extracted layout, C only), which
passed every check, the planted fault included.

### In the whole circuit

signoff/pailine.toml gives output_core its own entry with `layout = "build/gds/output_core.gds"`, so
every whole-circuit bench simulates the extracted core (C only) in all three cells. Two benches were run
at tt without mismatch, once on the schematic (`--schematic`) and once on the extracted core.

| Bench and figure | Schematic | Extracted core |
|---|---|---|
| linearity, DNL and INL | 0.0041 and 0.0033 LSB | 0.0041 and 0.0033 LSB |
| linearity, DC swing | 1.8203 Vppd | 1.8203 Vppd |
| fullscale, swing | 1.818 Vppd | 1.8193 Vppd |
| fullscale, largest HBT VCE | 1.4758 V | 1.4806 V |
| fullscale, latency | 78.25 ps | 79.75 ps |
| fullscale, power | 470.26 mW | 470.24 mW |
| fullscale, ngspice run time | 93 s | 261 s |

Magic writes one device for each finger, so the extracted core holds many more MOS instances than the
schematic, and the whole-circuit runs take about 2.8 times as long.

## PCell gates without contacts

The nmos and nmosHV PCells draw their gate fingers with no poly contact and no gate strap. The script
extends every finger past the drains and joins the fingers with a poly bar, contacts and a Metal1 gate bar.
The drains and sources leave on Metal2 risers over the Metal1 stripes, the drains up to a Metal2 bar and
the sources down to a bar on Metal1 and Metal2, so that the gate bar can stay on Metal1. A block keeps
bare Metal1 sources where an inner stripe carries under 0.36 mA ("Current density of the drawn blocks").

## Parallel HBTs that LVS would not merge

The first layout gave every steering and cascode column its own mid node, so LVS found 44 npn13G2 in
series pairs against the schematic's 12 devices with m. We joined the mid straps of every column of a
stage and side with an M3 bar between the steering and cascode rows, after which the copies merge.

## Via cuts off grid and merged

DRC failed V2.a, V2.b, V4.a and the 5 nm grid rule on the first layout. The via arrays were centred in
their boxes, so cuts landed off grid, and where two arrays overlapped their cuts merged into shapes wider
than 0.19 um. Every cut now sits on one global grid of 0.48 um pitch, so overlapping arrays share cuts.

## Latch-up distance in the tail array

DRC rule LU.b (a substrate tie within 20 um of every N+ active) failed in the middle columns of the array,
which were 38 um from the edge taps. A 1 um ptap1 strip now runs in every gap between columns.

## Stage ratio bench without an operating point

The first core_ratio deck took three operating points in a row. In mismatch sample 7 at tt the bias
block settled with vtail and vcg at 0 V, which left stage 1 off. With the whole circuit's nodesets on the
bias nets, sample 8 at ff_hot lost its operating point to the HBT temperature NaN, and a supply sweep from
0 V in place of the operating point stalled at ss_cold (sample 4, over two minutes in source stepping).
The deck now powers up in a transient for each state (supply and lanes ramp in 100 ns, iref arrives
200 ns later) and reads the currents at 1.5 us. The tail currents have no self-heating, so they are settled
by then.

## Linearity sweep time and lost points

The DC sweep in quarter codes took 3 to 10 minutes a sample, because most points fell back to gmin
stepping, and one ff_hot sample (10) lost its operating point at code 22.75. With the bias nodesets
the fallback got worse: both ff_hot samples we ran (1 and 2) stopped at code 11.75, with ngspice
naming the input follower of cell 1's weight-16 lane driver, whose inputs do not change there. The
same sample without the nodesets ran to the end (166 s), so the nodesets make the fallback worse.

The bench now runs a transient in which each code is held and the code node then ramps to the next
code, with the lanes blended as before. Each code is read just before the next ramp, and the stress
probes judge only the last 2.5 ns before each ramp. We tried these timings at ff_hot, with 1 ns as
the largest step unless noted:

| Hold and ramp | Result |
|---|---|
| 20 ns, 1 ns ramp | sample 2 ran (50 s) |
| 40 ns, 1 ns ramp, 2 ns largest step | sample 2 lost its timestep at code 2 to 3 |
| 30 ns, 2 ns ramp | samples 1 to 3, 7 and 10 ran (64 s each), samples 4, 5, 6, 8 and 9 lost their timestep during a ramp |
| 30 ns, 2 ns ramp, 0.25 ns largest step | sample 4 ran (126 s) |
| 36 ns, 6 ns ramp | samples 4 and 8 ran (65 s each) |

The bench uses 36 ns holds with 6 ns ramps, so every code settles for 30 ns. That is six thermal time
constants of an npn13G2 (cth about 0.43 pF with rth about 11 kK/W). The slowest node is vcg, which
was still moving by 0.4 mV 30 ns after a step from code 0 to 16 (ff_hot sample 2), and the output was
then 44 uV (0.0015 LSB) from its final value.

| Figure, ff_hot sample 2 | DC sweep, quarter codes | Staircase, 30 ns and 2 ns | Staircase, 36 ns and 6 ns |
|---|---|---|---|
| dnl_lsb | 0.0319 | 0.0342 | 0.0367 |
| inl_lsb | 0.0214 | 0.0239 | 0.0275 |
| swing_dc_vppd | 1.81333 | 1.81334 | 1.81337 |
| vce_max_v and vce_cascodes_v | 1.4085 | 1.4096 | 1.4092 |
| vce_followers_v | 1.1629 | 1.1633 | 1.1633 |
| vce_steering_v | 1.0308 | 1.0315 | 1.0314 |
| lv_vds_max_v | 0.3335 | 0.3337 | 0.3339 |
| lv_vdg_max_v | 0.2429 | 0.2429 | 0.2429 |
| run time | 166 s | 64 s | about 65 s |

Note that DNL and INL read up to 0.006 LSB higher in the staircase than in the DC sweep, which is more
than the settling error above. The rest is the transient's own convergence error at a held point
(reltol 1e-4 of node voltages near 3.4 V allows up to 0.3 mV). The limits are 0.5 and 0.7 LSB. The
swing, VCE and sg13_lv figures agree within about 1 mV.

## Start-up settling

The bias and the supply current take about 400 ns after iref arrives to settle at ff_hot (nominal
models, schematic). At the end of the old 400 ns start-up run, 90 ns after iref, vtail was 0.390 V
and vcg 0.803 V against 0.562 V and 1.320 V at the operating point, and the supply carried 89 mA of
its 148 mA. The start-up bench now runs to 800 ns, so its stress figures cover the whole approach to
the operating point.

## Linearity staircase at tt

With 36 ns holds and 6 ns ramps every ff_hot and ss_cold sample ran on the schematic, but at tt samples
1, 2, 4, 5 and 9 lost their timestep during a ramp between 1.2 and 2.2 us (codes 33 to 61), again with
ngspice naming a lane-driver or core HBT of cell 1. With the extracted output core 8 of 10 tt samples
lost it, and the two that ran took about 300 s each. The quarter-code DC sweep without nodesets ran
every tt sample we tried on the extracted core in 32 to 45 s (samples 1 to 3), so the deck now picks
its analysis by temperature: the DC sweep at 27 C, the staircase at any other temperature. These were
tried on the way, each at tt with the extracted core:

| Variant | Result |
|---|---|
| DC sweep with the bias nodesets | every sample fell back to gmin stepping at many points and had not ended after 4 minutes |
| DC sweep with `.options itl2=500` (at ss_cold and ff_hot) | still in gmin stepping after 6 minutes, so more iterations only make each failed point slower |
| DC sweep in eighth codes (at ss_cold) | 20 or more gmin fallbacks after 4 minutes, no better than quarter codes |
| DC sweep on a netlist with parallel HBTs merged (below) | gmin fallbacks at tt too, not ended after 4 minutes |

## Parallel HBTs merged in the extracted core

Magic's netlist of output_core has one instance for each of the 44 drawn npn13G2 cells, where the
schematic writes parallel copies with m, and the whole circuit ran about 2.8 times as long as on the
schematic (fullscale, tt, 261 s against 93 s). A copy of the extraction with each group of parallel HBTs
merged into one instance with m, and the four shorted dummies dropped, ran fullscale at tt in 168 s with
the same figures (1.8193 Vppd, 470.24 mW, largest VCE 1.4806 V). The same copy made the DC sweep of the
linearity bench fall back to gmin stepping at tt, where Magic's netlist runs through in under a minute,
so we kept Magic's netlist and did not merge.

## Linearity at 0 C and 85 C

With the extracted output core the staircase (36 ns holds, 6 ns ramps, 1 ns largest step) lost its
timestep in ss_cold sample 1 (33 ns) and ff_hot sample 2 (212 ns), and the quarter-code DC sweep took
over 10 minutes a sample at both corners. Every loss we have seen was in a ramp, with the step cut to
about 1e-21 s before ngspice gave up. That fits a second NaN in the npn13G2 temperature limiter. Once
the first one (in the operating point) has been repaired, a later one stays in the solution, and every
retry at a shorter step starts from it. Short steps in the ramps keep each Newton solve close to the
last solution, and then no second NaN appeared.

The ramps now carry a PWL corner every 0.5 ns. ngspice restarts at a tenth of the corner spacing
after every corner, so the step stays short in the ramps while the holds keep the 1 ns step. The
holds, the read points, the settled window and the DC sweep at 27 C are unchanged.

We tried these variants with the extracted core at ss_cold and ff_hot, mismatch samples 1 and 2
(`signoff sim signoff/pailine.toml linearity --corner ss_cold,ff_hot --samples 2 -j 2`). The machine
ran at a load of about 9 on 8 cores, so the times are longer than on a quiet machine.

| Variant | ss_cold | ff_hot | Time a sample |
|---|---|---|---|
| Code eased by a half cosine (B-source), 1 ns largest step | sample 2 lost its timestep at 933 ns, sample 1 was stopped unfinished after 4 minutes | sample 1 lost its timestep at 212 ns, sample 2 was stopped after 35 s | not measured |
| Linear ramps, 0.25 ns largest step throughout | 2 of 2 | 2 of 2 | 466 to 669 s, about 10,500 points |
| Linear ramps with a PWL corner every 0.5 ns, 1 ns largest step | 2 of 2 | 2 of 2 | 319 to 454 s, about 6,500 points |

The cosine easing has no breakpoints at the ramp corners, and it did worse than the linear ramps.
The two short-step variants agree within 6e-6 LSB and 0.1 mV. The figures of the PWL-corner variant
are below (extracted output core, schematic for the other blocks).

| Figure | ss_cold 1 | ss_cold 2 | ff_hot 1 | ff_hot 2 |
|---|---|---|---|---|
| dnl_lsb | 0.0526 | 0.0372 | 0.0373 | 0.0313 |
| inl_lsb | 0.0338 | 0.0313 | 0.0250 | 0.0238 |
| swing_dc_vppd | 1.8535 | 1.7955 | 1.8857 | 1.8251 |
| vce_max_v | 1.4448 | 1.4377 | 1.4024 | 1.3959 |
| lv_vds_max_v | 0.3692 | 0.3595 | 0.3455 | 0.3338 |

At tt the deck still runs the quarter-code DC sweep, and with the extracted core samples 1 and 2
converged in 39 and 45 s (DNL 0.0458 and 0.0301 LSB, swing 1.8826 and 1.8193 Vppd).

A later run at ff_hot with samples 1 to 4 repeated the figures of samples 1 and 2 exactly and
converged in samples 3 (304 s, DNL 0.0105 LSB, swing 1.7850 Vppd) and 4 (578 s, DNL 0.0309 LSB,
swing 1.8164 Vppd). Samples 3 to 10 at ss_cold and 5 to 10 at ff_hot have not been run with the
new ramps. The gear against trap
comparison, longer ramps, shorter holds, the DC sweep from code 63 down and gmin or source stepping
options were not tried.

## Crossed-corner table stopped on a failed run

The first `make crossed` stopped in tools/crossed.py, which read signoff's line for a failed run
("linearity fast_hot_low: ngspice: doAnalyses: TRAN: Timestep too small ...") as a garbled figure and
wrote no table. A line whose first item is no figure is now recorded as a run without figures, with
signoff's reason in the table, and the script still exits non-zero for it. A line with some figures and
an unreadable one still fails as garbled. The linearity run at fast_hot_low was the staircase before its
ramps took a PWL corner every 0.5 ns; the rerun with the new ramps at fast_hot_low and slow_cold_high
converged (doc/crossed_corners.md).


## Encoder bench serialiser and calibration

The first logic_bench runs, against a temporary ideal stand-in of the model, gave three bench faults
and none in the encoder:
- The serialiser waited for the next rising edge after each word. The last symbol is read 2.5 ps after
  that edge, so every other word was skipped. The serialiser now runs on fixed 62.5 ps steps from 10 ps
  after the first edge, and the check count fits one word a cycle.
- The levels of codes 0 and 63 were read after lane changes at time 0, which the model's start missed,
  so code 63 read 0 V. Both lane changes now come after 400 ps.
- Loop variables declared with an initial value inside `initial` blocks are static in SystemVerilog,
  so every random word would have drawn once only. Verilator's -Wall warned (IMPLICITSTATIC), and the
  variables are now assigned on each pass.

We found no fault in rtl/encoder.sv. The bench printed no failure on it and the expected failures on
each changed copy in tests/test_logic_benches.py, all against the stand-in.

## Encoder setup slack at 1 GHz

The first run of the encoder's flow (`flow/run.sh`, OR_SEED 1, routed layout with the flow's OpenRCX
parasitics, each corner timed alone with the 5% derate) routed clean but missed setup at the slow corner.
`signoff sim signoff/pailine.toml flow --corner tt --samples 0` repeated the same figures in 322 s.

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | -0.859 ns | +0.229 ns |
| worst hold slack | +0.182 ns | +0.077 ns |
| DRC markers and antenna pins of the routed block | 0 and 0 | |

Every register's D pin misses at the slow corner. The worst path starts at mode_q[0], which selects
between the raw, PAM-4 and PAM-8 bits of all 96 code bits. Its decode gate and three buffers take
0.75 ns, the mux's select pin 0.33 ns and the lane choice with the synchronous reset gate 0.26 ns, on
top of 0.32 ns clock to Q and about 0.19 ns of setup. lone_q fans out to 48 lanes a weight in the same
way. The input registers miss too (-0.371 ns at word_q[55]), because the reset port drives all 248
registers through six buffers after its 0.2 ns input delay. The output ports keep 0.299 ns. The same routed layout timed with the typical library (1.2 V,
25 C) gave -0.181 ns, so the miss is not a corner effect.

Timing repair after CTS (SKIP_CTS_REPAIR_TIMING with the SDC read again in POST_CTS_TCL) stalled
at -0.81 ns with 245 endpoints failing, and the repair after global routing at -0.95 ns. We kept
the period and the derate, and rejected two other routes:

- the 1.35 V slow library, because a 1.5 V logic supply puts up to 1.65 V across sg13_lv devices,
  above the 1.32 V that the project holds them to;
- Yosys retiming (SYNTH_RETIME_MODULES), which ORFS leaves unchecked for equivalence and which would
  move registers that carry synchronous reset values.

The fix belongs in the RTL and is open. Decoding mode and lone_cell ahead of their registers, with a
copy of each select register per slot or per few slots, removes the select trees from the cycle.
The reset needs a register stage of its own (one extra cycle of reset latency) or a budget larger
than 20% of the period.

## Negative output conductance in the model's parameters

The first model bench run at tt (nominal models, extracted output_core) stopped in the model, which
refused the parameter file because every cell's output conductance was negative, -0.88 uS a side. A
20 mV rise of the load return lifted the taps by about 10 mV and lowered each cell's current by 18 nA,
at code 0 and at code 63 alike. We did not find the cause. The model now takes any finite conductance and
checks instead that every transimpedance of the ladder is positive and finite. The effect is small
either way: the largest difference between the model and the transistors was 0.0008 LSB with the
conductance left out and 0.0002 LSB with it (same run, from the bench's own data).

## Static decks wired from the top level

The static decks wired each cell's lane sources, lane drivers and core themselves, so a slip in the top
level's lane wiring could not reach linearity, outport or the model's parameters. benches/static.inc now
includes build/static/cells.inc, which benches/static_cells.py writes from the xcell lines of the pailine
subcircuit and the port order of dac_cell, with a zero-volt source between each core and its tap. The
figures at tt did not move: linearity samples 1 and 2 gave DNL 0.045849 and 0.030072 LSB, INL 0.028829
and 0.028923 LSB and a swing of 1.88263 and 1.81928 Vppd before and after, and outport without mismatch
gave S22 -22.806 dB, a cutoff of 33.902 GHz and 61.41 fF of cell before and after (extracted
output_core, schematic for the other blocks).

## Output conductance at 0 C and 85 C

Away from 27 C the model bench reads the output conductance in the staircase itself, with the load
return stepped by 20 mV after code 63 and read 30 ns later. That gave -37 uS a side at ss_cold and
-35 uS at ff_hot (nominal models, extracted output_core), forty times the DC figure at tt, and the model
then missed the transistors by 0.041 LSB at ss_cold and 0.037 LSB at ff_hot. With the conductance set to
zero the same ss_cold data gave 0.0075 LSB. The step moves a cell's current by tens of nanoamperes,
while each cell's total drifted by 8 uA over the held codes at ss_cold, against 0.8 uA over the DC sweep
at tt, so the transient reading is suspect.

We then moved the return step to a DC sweep at code 0 after the staircase. At 0 C and 85 C that DC point,
solved from scratch with gmin stepping, landed on a wrong bias. vcas sat at 2.451 V and 2.569 V in the
two points against 2.564 V in the staircase at ss_cold, and at 2.814 V and 2.856 V against 2.844 V at
ff_hot, and the model missed the transistors by 4.0 LSB at ss_cold and 5.5 LSB at ff_hot. The bench went back to the step in the staircase, whose figures the current code
reproduces from the first runs' data. The conductance away from 27 C is still open. A longer hold after
the step, tighter tolerances for that segment, and a DC point started from the staircase's last solution
were not tried.


## Encoder pipeline for the slow corner

We moved the select and reset fan-out out of the encoder's timed paths in the RTL and kept the period,
the derate and the port budgets. At the slow corner a register's clock to Q and setup take about 0.6 ns
of the 1 ns period, so one buffer on a select net and two gates already fill a cycle. The first try
kept two logic stages (codes, then lanes) behind the input registers, decoded mode at the ports into
flags copied per group of four slots, and registered the reset once a slot. Its flow run
(`signoff sim signoff/pailine.toml flow --corner tt --samples 0`, run folder flow1, 265 s) still
missed by 0.171 ns. The worst path ran from the mode port through its input buffer, an XOR for the raw
flag, a buffer to the four far copies and the reset gate. Codes, lanes and selects missed by up to
0.13 ns wherever a select or reset register drove a buffer ahead of its two gates.

The encoder now has four stages and a latency of four word clocks (doc/encoder.md). Mode and lone_cell
are registered plainly at the ports and decoded one stage later while the word waits in a second
register. The reset has 64 copies, one a slot and stage, and clears only the word, code and lane
registers, because the select registers steer nothing but cleared data. Mode flags are copied per slot
pair, and the lone-cell selects per group of four slots and then per pair. The die grew from 240 to
340 um on a side for the 668 registers (63% utilization after routing in flow3).

In trial runs of Yosys's generic `synth -flatten`, the copies were merged at first. keep on the
register declarations did not stop it, and keep on the processes was lost for copies held in unpacked
arrays, which collapsed to element 0. keep on the processes of packed vectors holds, and the flow's
synthesised netlist (1_2_yosys.v) has all 668 registers.

| Run | setup slack, slow | setup slack, fast | hold slack, slow | hold slack, fast | route violations |
|---|---|---|---|---|---|
| first flow run, two-stage encoder | -0.859 ns | +0.229 ns | +0.182 ns | +0.077 ns | 0 |
| flow1, three stages, 4 mode flag copies | -0.171 ns | not kept | +0.146 ns | +0.059 ns | 0 |
| flow2, four stages | +0.017 ns | +0.469 ns | +0.126 ns | +0.056 ns | 0 |
| flow3, four stages, setup repaired to a 0.1 ns margin (committed) | +0.035 ns | +0.466 ns | +0.125 ns | +0.055 ns | 0 |

The worst setup path of flow2, 17 ps clear, ran from a reset copy through a weak NOR2B with a long
wire into a code register, where the slow input slew raised the setup time to 0.29 ns. The repair
after CTS had aimed at the flow's 0.05 ns margin, and routing took most of it back. With the margin
at 0.1 ns (SETUP_SLACK_MARGIN, flow3) the repair upsized that path, and the worst setup path is now
the reset port through four buffers into one of its 64 copies. flow3 took 268 s of wall time and
416 s of CPU on two threads. The setup margin of 35 ps is still thin, so a change of seed or of the
die may move it. The worst hold path, at the fast corner, runs from the reset port into one of its
copies.

## Static sweep at 0 C and 85 C, further attempts

The quarter-code DC sweep would cut the linearity and model benches at 0 C and 85 C from minutes to
under a minute a sample, so we looked again at why it falls back to gmin stepping there. Each run
below is the linearity deck at ss_cold, mismatch sample 1, extracted output_core, forced to the DC
sweep, run by hand from signoff's run folder.

| Variant | Result |
|---|---|
| as it is, .temp 0 | 45 gmin fallbacks in the first 3 minutes, stopped |
| .temp 27, all else equal | 1 fallback (the operating point), whole sweep in 25 s |
| .temp 0 with every npn13G2 at 27 C (`alterparam npn13g2 dtemp=27`) | 1 fallback, whole sweep in 29 s |
| .temp 0, HBT self-heating off (`alterparam npn13g2 selft=0`) | 47 fallbacks, singular matrix at an rppd node of the termination |
| .temp 0 with `gmin=1e-10` or `abstol=1e-10` | 9 and 6 fallbacks in the first 75 s, stopped |
| .temp 0 with KLU | singular matrix at the 16-unit tail node of cell 2, fallbacks as before |

So the npn13G2 at a temperature other than the model's 27 C is what breaks Newton in the sweep, with
or without self-heating. With self-heating on, every run (27 C included) shows ngspice's once-only NaN
notice in the operating point. A two-transistor pair at 85 C shows it too. Running the HBTs at 27 C is
not the corner, so none of these variants was kept, and the decks keep the held-code staircase at 0 C
and 85 C. The CI time stays over its aim because of it.

## Shorter staircase at 0 C and 85 C

The staircase is the largest share of CI's CPU time (linearity and model at ss_cold and ff_hot, 8,085 s
of 15,087 s in the CI run of commit a00fc0d), so we tried two lighter forms on ss_cold samples 1 and 2
(`signoff sim` with two runs at a time on a quiet machine, against the same samples in that CI run with
eight runs at a time).

| Staircase | Sample 1 | Sample 2 | DNL, INL of sample 2 |
|---|---|---|---|
| 6 ns ramps, 1 ns largest step (CI) | 213 s | 233 s | 0.0372, 0.0313 LSB |
| 6 ns ramps, 4 ns largest step | 190 s | 199 s | 0.0375, 0.0313 LSB |
| 3 ns ramps, 4 ns largest step | 166 s | 176 s | 0.0351, 0.0310 LSB |

Both converged and agree within 0.003 LSB, but the time falls by only 10 to 25%, part of which is the
lighter load on the machine. That would take CI from 53 to about 49 minutes, still far over 30, so the
deck was left as it is.

## Logic bench build with the model

Once model/pailine_model.sv was in the repository, `make logic_bench` stopped in Verilator with two
ZERODLY warnings: the model's delays (k t_d and (2 - k) t_d) are run-time values, one of which is 0 for
cell 1, and the bench's build turns warnings into errors. The model's own build already passed
`--sched-zero-delay`, so the logic bench's build now passes it too, and the bench gave 0 failures.

## Retimer VCE margin at ff_hot

The smallest retimer VCE was 0.4571 V in the clock_retimer bench and 0.4506 V in the full-scale run,
both at ff_hot sample 1, against a margin target of 0.50 V. In the bench (clock_retimer, ff_hot,
sample 1, schematic) the master and slave pairs were both at the floor (0.458 and 0.457 V), and the
worst device is the idle pair of a latch. Its emitters sit one 0.2 mA Vbe under the high output,
about 0.73 V at 85 C, while its collector sits the latch swing (0.27 V) under VDD. VCE is therefore
Vbe minus the swing, and the swing is the lever. We tried these loads and bleeds on the same sample.

| Load (rppd 3 um wide) | Bleed | Swing | Smallest VCE | Clock to output |
|---|---|---|---|---|
| l = 1.05 um, 110 ohm (before) | 500 ohm | 0.269 V | 0.457 V | 5.15 ps |
| l = 0.90 um | 500 ohm | 0.241 V | 0.485 V | 4.80 ps |
| l = 0.80 um | 500 ohm | 0.222 V | 0.505 V | 4.54 ps |
| l = 0.85 um | 330 ohm | 0.231 V | 0.503 V | 4.32 ps |
| l = 0.75 um, 84 ohm (built) | 500 ohm | 0.212 V | 0.514 V | 4.40 ps |
| l = 0.70 um, 80 ohm | 500 ohm | 0.203 V | 0.524 V | 4.24 ps |

A smaller bleed also helps, but it takes current from the held side of a latch, so we kept the 500 ohm
bleed and shortened the loads, first to 84 ohm. The 0.21 V swing still switches the lane drivers' pairs
to within 0.2% at 85 C. The clock_retimer bench then gave 0.514 to 0.605 V over tt, ss_cold and ff_hot
with two samples each and no wrong bit (`signoff sim signoff/pailine.toml clock_retimer --corner
tt,ss_cold,ff_hot --samples 2`, schematic), and the full-scale run at ff_hot gave 0.5095 and 0.5212 V
in samples 1 and 2 (extracted output_core, schematic for the rest).

Taking the retimer's estimated wire loads out of its schematic, once it was drawn, cost about 3 mV at
ff_hot, and its drawn wiring (15.5 fF on the master's outputs, 11.4 fF on q) about 2 mV more, which
left too little over 0.50 V. We shortened the loads to 80 ohm (l = 0.70 um, 0.20 V swing), and the
clock_retimer bench then gave 0.522 to 0.613 V over the three corners with two samples each, with no
wrong bit (schematic retimer without wire loads). The 80 ohm loads then stalled the retimer's window
bench at ss_cold, and they went back to 84 ohm (section "Retimer window at ss_cold").

## Clock buffer pair VDS at ff_hot

The largest sg13_lv drain-source voltage of the full-scale run, 1.248 V at ff_hot sample 2, belongs to
the clock buffer's pair, whose drains sit one cascode Vbe under the cascode base. That base came from a
divider at 0.87 VDD. We lengthened the top resistor of the divider from 8 to 12 um, which puts the
cascode base at 0.82 VDD (2.70 V at tt). In the clock_retimer bench at ff_hot sample 1 the pair's VDS
went from 1.254 V to 1.219, 1.203, 1.184 and 1.165 V for 9.7, 10.5, 11.5 and 12.5 um, while the
cascodes' VCE rose from 1.247 to 1.385 V. With 12 um the bench gave 1.081 to 1.174 V over the three
corners with two samples each, the cascode VCE at most 1.440 V (ss_cold), and no wrong bit. The
clock buffers' .nodeset guesses in the whole-circuit and clock_retimer decks follow the new divider
(drains at 1.142 VDD - 1.968 V, read from that bench's operating points).

## Lane driver layout

The three lane drivers are drawn by one script, layout/lane_driver.py, which `make layout` runs once for
each size (`-rd size=16`, 4 or 1) into build/gds/lane_driver_x16.gds, _x4.gds and _x1.gds. Every device
comes from the PDK: the nmosHV, rppd, cmim and ptap1 PCells of SG13_dev and the fixed npn13G2 cell of
sg13g2_pr.gds. The sizes sit in a table at the top of the script, one line a driver and device beside the
schematic's instance names, and tests/test_lane_driver_layout.py fails when that table and
circuits/lane_driver_x*.sp disagree. A change of size is therefore one line in the schematic and one in
the script.

| Cell | Size | HBT columns |
|---|---|---|
| lane_driver_x16 | 82.0 by 41.0 um | 10 |
| lane_driver_x4 | 50.0 by 43.6 um | 6 |
| lane_driver_x1 | 50.0 by 44.3 um | 6 |

![lane_driver_x16 as drawn](lane_driver_x16.png)

![lane_driver_x4 as drawn](lane_driver_x4.png)

![lane_driver_x1 as drawn](lane_driver_x1.png)

The pictures are made from the GDS by layout/picture.py (`make layout-picture`). From the bottom up:

- A vss bar on Metal1 and Metal2 with a substrate tap strip along its whole length.
- One row of sg13_hv sinks, each placed under the emitters it carries: the tail sink on the axis, the
  output follower sinks and the input follower sinks mirrored on either side. Their gates share one
  Metal1 line (vbn).
- One row of npn13G2 cells at 8 um pitch. From the axis out, each half holds the switching pair, the
  output followers and the input follower. The left half carries the chain inn, shiftn, pairn, loadp,
  outputp, outp and the right half its mirror image, so the pair, both kinds of follower, the sinks
  and the load resistors are mirrored about the axis. The pair bases reach the input follower's emitter
  on a Metal3 strap under the output followers, and the pair collectors reach the output follower bases
  through the gap between the pair and the followers.
- A Metal3 bus that joins the output followers' collectors to the common node.
- The two load resistors on either side of the axis, with the shaping MIM centred between them. Its
  top plate (TopMetal1, reached through TopVia1) is loadp and its bottom plate (Metal5) is loadn, which
  is the one asymmetry of the block.
- The common resistor on the axis, a plate that joins it to the upper ends of the loads, and the vdd bar
  across the top.

The extraction confirms the mirroring. loadp and loadn differ by at most 0.14 fF (x1, from the MIM's
two plates), and outp and outn, shiftp and shiftn, inp and inn come out equal within 0.05 fF in every
size.

| Port | Layer | Edge |
|---|---|---|
| outp, outn | Metal4 | top, over the left and right output followers |
| inn, inp | Metal3 | bottom, left and right |
| vdd | Metal3 | top, on the axis |
| vss | Metal2 | bottom, on the axis |
| vbn | Metal1 | left end of the sinks' gate line |

The outputs leave on the top edge, which faces output_core's steering row when a driver sits below it.
outp is on the left like output_core's p-side base bars (d16p is the outermost bar on the left), so the
two outputs need not cross on their way up. The inputs face the retimers below.

### Wire widths

The tail bar was first sized for 0.4 mA an emitter, where a held code puts the whole tail through
one side of the pair (1.68 mA in lane_driver_x16). Every path over 0.5 mA is now in "Current density
of the drawn blocks" below.

### Checks

`signoff run signoff/lane_drivers.toml` on commit a826ed8 passed every check (SIGNOFF PASS): DRC in the
PDK's KLayout deck (one thread) with no errors, netgen LVS matching circuits/lane_driver_x*.sp, and
Magic's C-only extraction. output_core is listed in the same configuration with its layout, so the rows
below see the extracted core as their load.

The schematics no longer carry the estimated wire loads (cshiftp to ccommon). The extraction holds these
instead (fF, each net's total to every other net):

| Net | x16 estimate | x16 drawn | x4 estimate | x4 drawn | x1 estimate | x1 drawn |
|---|---|---|---|---|---|---|
| loadp, loadn | 4 | 9.7 | 3 | 6.3 | 3 | 6.2 to 6.4 |
| shiftp, shiftn | 3 | 8.7 | 2 | 6.8 | 2 | 6.4 |
| common | 5 | 19.6 | 4 | 11.9 | 3 | 11.9 |
| outp, outn | | 20.6 | | 9.7 | | 8.1 |
| all nets | | 150.5 | | 89.6 | | 80.8 |

### Swing and edges at the steering bases

The lane_drive bench (benches/lane_drive.sp) powers up the bias block, the three drivers and
output_core from 0 V, drives every lane at retimer levels (VDD and VDD - 0.25 V, 15 ps linear edges
through 110 ohm), loads the core's outputs with 25 ohm to VDD, and keeps the cell netlist's estimates of
the wires between blocks (15 fF on each driver input, 20 fF on each weight-16 base and 10 fF on the
others). The lanes rise at 900 ns and fall 1 ns later. The bench reads each driver's differential level
20 ps before each edge and prints the swing between them, the 20 to 80% rise and fall (both under one
name, so that the row judges each) and the overshoot.

| Row | Limit |
|---|---|
| swing_x16, swing_x4, swing_x1 | at least 0.55 Vppd |
| edge_x16, edge_x4, edge_x1 | 11 to 24 ps |

A swing of 0.55 Vppd puts 0.275 V across each steering pair, which leaves its off side about 1e-4 of
the stage current at 85 C (ideal transistors), and it stays 15% under the lowest schematic sample
(0.645 Vppd, x4 at ff_hot). The upper edge limit leaves
the ss_cold edges about 15% of margin on the drawn drivers and 33% on the schematic. The lower limit
sits 9% under the fastest schematic edge (12.1 ps, the fall of x4 at ff_hot) and catches a lost MIM in
the x4 and x1 drivers at ff_hot, where the schematic without its MIM gives 9.7 and 10.6 ps. The x16
driver without its MIM gives 11.8 ps there, which the row does not catch.

Figures are the range over mismatch samples 1 to 3 and, for the edges, over the rise and the fall. The
drawn ones come from the signoff run above. The schematic ones come from `signoff sim
signoff/lane_drivers.toml lane_drive --schematic --samples 3` at each corner on the same commit, where
output_core is simulated from its schematic too.

| Corner | Driver | Swing, schematic | Swing, drawn | Edges, schematic | Edges, drawn |
|---|---|---|---|---|---|
| tt | x16 | 0.681 to 0.716 Vppd | 0.686 to 0.718 Vppd | 15.4 to 15.8 ps | 17.8 to 18.4 ps |
| tt | x4 | 0.666 to 0.714 Vppd | 0.682 to 0.731 Vppd | 13.5 to 14.2 ps | 16.4 to 17.0 ps |
| tt | x1 | 0.694 to 0.725 Vppd | 0.692 to 0.724 Vppd | 14.3 to 14.9 ps | 18.0 to 18.6 ps |
| ss_cold | x16 | 0.704 to 0.739 Vppd | 0.711 to 0.742 Vppd | 17.4 to 18.0 ps | 20.0 to 20.8 ps |
| ss_cold | x4 | 0.689 to 0.738 Vppd | 0.705 to 0.754 Vppd | 15.4 to 16.2 ps | 18.6 to 19.4 ps |
| ss_cold | x1 | 0.718 to 0.750 Vppd | 0.718 to 0.749 Vppd | 16.1 to 16.8 ps | 20.3 to 20.9 ps |
| ff_hot | x16 | 0.661 to 0.692 Vppd | 0.663 to 0.694 Vppd | 13.7 to 14.0 ps | 16.1 to 16.6 ps |
| ff_hot | x4 | 0.645 to 0.690 Vppd | 0.661 to 0.707 Vppd | 12.1 to 12.7 ps | 14.7 to 15.3 ps |
| ff_hot | x1 | 0.671 to 0.701 Vppd | 0.669 to 0.699 Vppd | 12.9 to 13.3 ps | 16.4 to 16.8 ps |

The swing follows the sample in all three drivers at once (sample 1 is the highest everywhere), so its
spread comes mostly from the bias block's vbn rather than from the drivers. Overshoot at the bases stays
under 1% of the step in every run (largest 0.85%, x16 at ff_hot). The drawn drivers' edges are slower than the schematic's, which the
next section takes apart.

### Edge rows after the longer shaping

The margin work lengthened the shaping MIMs (section "Overshoot, ripple and the middle PAM-4 levels with
the drawn core"), so the drawn drivers' edges went to 17.7 to 23.5 ps (x16), 20.0 to 28.2 ps (x4) and
21.3 to 29.0 ps (x1) over the three corners with 3 samples (`signoff run signoff/lane_drivers.toml`,
extracted drivers and core), and the first window of 11 to 24 ps no longer fitted the design. The edge
rows now take 14 to 28 ps for x16 and 16 to 34 ps for x4 and x1. Each lower limit still sits over the
edge that a driver without its MIM gives at ff_hot (11.8, 9.7 and 10.6 ps), so a lost MIM now fails in
all three drivers.

## Drawn lane drivers slower than their schematic

The first floorplan put the input follower next to the pair and the output followers outermost, with
the load nodes running on a Metal3 bus across the half and up the outer edge to the output followers'
bases. Its extraction put 13.3, 8.2 and 8.2 fF on each load node of the x16, x4 and x1 drivers
(against estimates of 4, 3 and 3 fF), and the 20 to 80% edges at tt (lane_drive, no mismatch) came out
18.2, 17.1 and 18.6 ps against 15.7, 13.9 and 14.6 ps on the schematic. We moved the output followers
next to the pair, which took the load bus away and brought the load nodes to 9.7, 6.3 and 6.2 fF, but
the edges only fell to 18.1, 16.6 and 18.0 ps.

The runs below, all at tt without mismatch, separate the causes (slower edge of x16, x4 and x1):

| Drivers | output_core | Edges |
|---|---|---|
| schematic, MIM removed | schematic | 13.3, 10.7, 11.8 ps |
| schematic | schematic | 15.7, 13.9, 14.6 ps |
| schematic with the former wire estimates | schematic | 16.3, 15.0, 15.8 ps |
| schematic | drawn | 16.4, 14.2, 14.8 ps |
| schematic with the former wire estimates | drawn | 16.9, 15.3, 16.0 ps |
| drawn | drawn | 18.1, 16.6, 18.0 ps |
| drawn, MIM of 2.63, 1.91 and 1.55 um a side | drawn | 17.5, 15.6, 16.9 ps |

So the MIM adds 2.4 to 3.2 ps to the 20 to 80% edge, and the drivers' own wiring adds 1.7 to 3.3 ps on
top of the extracted core's 0.2 to 0.7 ps, which in the x1 driver is as much as its MIM. The whole
circuit's edge shaping was tuned with the former estimates, so the drawn drivers are 1.2, 1.3 and 2.0 ps
slower at tt than intended (fifth row against sixth), and 1.2, 1.4 and 2.2 ps at ss_cold (19.3, 17.4 and
18.1 ps against 20.4, 18.8 and 20.3 ps). A MIM smaller by half of each load node's extra wiring (the
last row, 2.85, 1.65 and 1.6 fF less) gives back about half of the difference in x16 and x1 and three
quarters in x4. The x1 driver would need a MIM close to the kit's 1.14 um minimum to give back the rest.
We left the sizes as they are, because the shaping is retuned in the margin work.

## Encoder setup margin at the slow corner

The routed encoder of the section "Encoder pipeline for the slow corner" kept 35 ps of setup slack at
the slow corner, against the project's margin target of 0.10 ns. We made three more flow runs
(`signoff sim signoff/pailine.toml flow --corner tt --samples 0`, run folders flow4 to flow6), with the
period, the derate, the corners and the port budgets unchanged, and listed every endpoint of each
routed layout at the slow corner afterwards. None reached 0.10 ns. The best, flow6, keeps 90 ps and is
the design now committed.

| Run | Change from the run before | Setup, slow | Setup, fast | Hold, slow | Hold, fast | Route violations | Die |
|---|---|---|---|---|---|---|---|
| flow4 | SETUP_SLACK_MARGIN 0.2 in place of 0.1 | +0.0099 ns | +0.4571 ns | +0.1575 ns | +0.0609 ns | 0 | 340 um |
| flow5 | margin back to 0.1, mode flags and lone-cell selects one a slot, no input port buffers | +0.0490 ns | +0.4733 ns | +0.0342 ns | +0.0115 ns | 0 | 340 um |
| flow6 | reset port drives 48 copies, word register without reset, only the reset port unbuffered | +0.0902 ns | +0.5444 ns | +0.0661 ns | +0.0228 ns | 0 | 340 um |

The runs took 390, 451 and 472 s of wall time.

In flow4 the repair after CTS stopped at 5 ps of slack and the repair after global routing at -38 ps,
both by their own estimates, with "unable to repair" either way. A larger margin only changed which
paths were upsized. The worst path ran from the reset port through its input buffer and three more
buffers (one of them a buf_1 from the repair's rebuffering) into a reset copy, about 0.12 to 0.145 ns a
stage after the 0.2 ns input budget. 51 of the 64 copies missed 0.10 ns, and so did 16 code registers,
whose mode flag registers drove 8 loads each and took 0.385 ns from clock to Q.

For flow5 we copied the mode flags once a slot (4 loads each) and the lone-cell selects once a slot
(2 loads each), which brought every code and lane register to 0.136 ns or more. The input ports were
left without port buffers, but the resizer put its own buffer at the reset pin and the tree stayed four
stages deep, at 0.049 ns. Hold at the fast corner fell to 12 ps on the lone_cell ports, and the hold
repair inserted nothing on paths from ports.

Trials on flow5's global placement, with the resizer's repair_design and repair_timing alone and an
ideal clock, showed where the reset tree's depth comes from. With 64 copies it was four stages and
+0.03 ns, and with 48 copies three stages and +0.12 ns. An input buffer in front cost about 0.08 ns,
and moving the pin from the corner to the middle of the left edge gained 0.02 ns at most. These are
placement estimates, not flow runs.

flow6 clears the delayed word register on two edges instead of clearing the word register, so the reset
port drives 48 copies (the encoder document, section Reset). The word register's input then has no gate, and flow5's
word paths kept only 31 ps of hold with a 40 ps gate, so only the reset port loses its input buffer
(flow/reset_port.tcl, after global placement). The reset port's paths rose to +0.194 ns. The worst
path is now the delayed word's own clear: Yosys ORs the two copies in a NOR2 shared by the slot's six
bits and then gates each bit with an AND2, two gates after the copy, and 14 delayed word registers end
below 0.10 ns. Two code registers fell below it too (+0.096 and +0.099 ns), where flow5 had 0.138 ns,
so the stage 3 paths moved by 40 ps between runs on the same logic.

The target is missed because every two-gate stage sits close to it at the slow corner. A register
takes about 0.30 ns from clock to Q (0.38 ns at 8 loads) and 0.20 ns of setup, and the 5% derate on
the clock branches that differ costs 0.02 to 0.05 ns, which leaves about 0.45 ns for two gates and
their wires. The next step, not yet run, has two parts:
- a single clear register for the delayed word, loaded with the reset port OR the code stage's copy
  of the same slot, so that the delayed word has one gate again (0.155 ns in flow5) while the reset
  port still drives 48 registers, with an OR2 ahead of 16 of them where flow6 leaves 0.194 ns;
- one gate fewer or lighter loads in stage 3, for example flags with 2 loads each, since the code
  registers move between 0.096 and 0.14 ns from one placement to the next.

The resizer reports "Removed 86 buffers" for flow/reset_port.tcl in flow6. In a repeat of the global
placement step outside the flow it reported 75 while the buffer count fell from 271 to 270, so only the
reset port's input buffer goes.


## Static sweep at 0 C and 85 C, cause

We looked for the smallest run that shows the DC sweep falling back to gmin stepping. Every run
below is ngspice by hand on the netlist of signoff's run folder for mismatch sample 1
(`signoff sim signoff/pailine.toml linearity --corner ss_cold --samples 2`, extracted output_core,
schematic for the other blocks), cut down as named. A fallback is one "Starting dynamic gmin
stepping" notice after the first operating point.

| Run | Points | Fallbacks | Time |
|---|---|---|---|
| whole circuit, codes 0 to 8 in quarter codes, ss_cold | 33 | 17 | 210 s |
| the same, every npn13G2 at 27 C (`dtemp=27` on each instance) | 33 | 0 | 11 s |
| the same, swept from code 8 down to 0, or with `reltol=1e-3` | 33 | 17 | 234 s, 250 s |
| the same, `maxord=1` | 33 | 9 | 143 s |
| whole circuit, code held at 1 (steps of 1e-6), ss_cold | 11 | 2 | 56 s |
| cell 1 alone (bias, its lane drivers, its core, the line), code held at 1, ss_cold | 31 | 2 | 17 s |
| the same at 27 C | 31 | 0 | 6 s |
| the same with `maxord=1` | 5 | 1 | 9 s |
| cell 1 alone, codes 0 to 8 in quarter codes, ss_cold | 33 | 9 | 45 s |
| cell 1 alone, codes 0 to 8 in quarter codes, ff_hot | 33 | 3 | 48 s |
| the same, each quarter code held two points, `maxord=1` | 66 | 3 | 45 s |
| the same, `selft=0` on every npn13G2 | 66 | 0 | 8 s |
| the same with self-heating, in eighth codes | 130 | 0 | 18 s |

The held run of cell 1 is the shortest that shows the fault at 0 C. With the code held, the first two
points after the operating point fall back and every later point converges. With `maxord=1` only the
first does. ngspice keeps maxord + 2 state vectors and rotates them at every DC point, so a point starts
with the state vector of maxord + 1 points before. Right after the operating point that vector is still
empty, which accounts for exactly two failures (one with maxord=1). In a code sweep it holds the
solution of an earlier code. VBIC copies its own states forward before the first iteration, so the
stale states are probably those of the MOS and resistor models, which ngspice runs through OSDI. With
plain resistors in place of rppd the two failures stayed, so we take them to be the MOS models' limiting
states. Why 0 C makes Newton fail from them, where 27 C does not, we did not find. None of these
changed the two held-point failures: `reltol=1e-2 vntol=1e-3 abstol=1e-6`, `gmin=1e-15`,
`rshunt=1e9`, `itl2=200`, `bypass=0`, `method=trap`, self-heating off, or an npn13G2 card mapped by
hand to 0 C with `tnom = 0` (its transfer matched the kit's card to ten digits). So the failure is
not a tolerance that is barely missed, and it is not ngspice's temperature mapping.

At ff_hot the held points converge, and the fallbacks come at code steps where a lane of cell 1 turns
on (codes 2, 6 and 8 in the run above). They stop with self-heating off, and they did not stop with
`itl2=300` or with the card mapped to 85 C. We read them as the HBT thermal node diverging in Newton
after a large step (the temperature limiter's NaN, "Tool notes for Pailine", ngspice section), which
smaller steps of the code avoid.

The cure is in the next section. Holding each step of the code for maxord + 1 points gives every
point states of the step before, and steps of an eighth of a code where the lane drivers switch keep
the self-heated HBTs near their solution.

## Static decks on one DC sweep at every corner

The linearity and model benches now take the static transfer from one DC sweep at every corner, and
the held-code staircase is gone. The swept source steps the code through benches/static.inc's
schedule: from each whole code to the next through 0.25, 0.375, 0.5, 0.625 and 0.75 of the way, every
step held for two sweep points, with `maxord=1` in the deck. That is 758 points for the 64 codes, read
at the second point of each whole code. The model bench runs the same sweep and then raises the load
return by 20 mV at code 63 in two more points, so its output conductance is a DC reading at every
corner and no second DC analysis starts from scratch. It reads -1.11 to -1.32 uS a side at ss_cold
and -0.51 to -0.61 uS at ff_hot (nominal models and samples 1 to 3), close to the -0.86 to -0.92 uS
at tt, where the transient step had read -35 to -37 uS. The model then misses the transistors by
0.0009 to 0.0014 LSB in the samples of both corners, as at tt (Timed model, Results).

We tried the hold with quarter codes first. At ss_cold it left only the failure after the operating
point, but at ff_hot samples 1 and 2 still fell back 20 and 14 times before we stopped them. In half
or whole codes the hold did not help at ss_cold either (8 fallbacks in codes 0 to 16 in half codes,
22 in whole codes before we stopped it). Four steps a code (0.375, 0.5 and 0.625 of the way and the
next code) saved no time at ss_cold sample 1 (99 s against 86 s) and fell back three times in the first 100 s
at ff_hot sample 1. With KLU (`.options klu`) the sweep ran about 30% faster, but the operating point
of ff_hot samples 2 and 3 failed on a singular matrix in the bias, and with `rshunt=1e12` as well
sample 3 still failed, so the decks keep Sparse.

The figures agree with the staircase on the same samples (extracted output_core, schematic for the
other blocks). The staircase figures of ss_cold are from a rerun of the old deck
(`signoff sim signoff/pailine.toml linearity --corner ss_cold --samples 2 -j 2`), those of ff_hot from
"Linearity at 0 C and 85 C". The DC figures are from
`signoff sim signoff/pailine.toml linearity --corner ss_cold,ff_hot --samples 3 -j 2` on the new deck.

| Figure | ss_cold 1 | ss_cold 2 | ff_hot 1 | ff_hot 2 |
|---|---|---|---|---|
| dnl_lsb, staircase / DC | 0.0526 / 0.0531 | 0.0372 / 0.0307 | 0.0373 / 0.0377 | 0.0313 / 0.0318 |
| inl_lsb | 0.0338 / 0.0332 | 0.0313 / 0.0308 | 0.0250 / 0.0244 | 0.0238 / 0.0235 |
| swing_dc_vppd | 1.85353 / 1.85344 | 1.79551 / 1.79545 | 1.8857 / 1.88567 | 1.8251 / 1.82506 |
| vce_max_v | 1.44479 / 1.44425 | 1.43772 / 1.43722 | 1.4024 / 1.40185 | 1.3959 / 1.39532 |
| vce_steering_v | 1.25768 / 1.25581 | 1.23732 / 1.23732 | not kept / 1.05359 | not kept / 1.03273 |
| lv_vds_max_v | 0.36916 / 0.36864 | 0.35949 / 0.35881 | 0.3455 / 0.34507 | 0.3338 / 0.33328 |
| lv_vdg_max_v | 0.26148 / 0.26150 | 0.26456 / 0.26455 | not kept / 0.23635 | not kept / 0.24286 |

DNL and INL agree within 0.0007 LSB except ss_cold sample 2, where the staircase read 0.0066 LSB more,
as it did at ff_hot before ("Linearity sweep time and lost points"). The swing agrees within 0.1 mV,
and the VCE and sg13_lv figures sit up to 0.7 mV lower in DC (1.9 mV for the steering pairs of ss_cold
sample 1), because the staircase judged the last 2.5 ns before each ramp while the HBTs' self-heating
was still settling. ff_hot sample 3 gave DNL 0.0091 LSB and a swing of 1.78492 Vppd against 0.0105 LSB
and 1.7850 Vppd in the staircase. At tt the sweep repeats the old quarter-code sweep exactly
(samples 1 and 2: DNL 0.045849 and 0.030072 LSB, swing 1.88263 and 1.81928 Vppd).

Run times of the new linearity deck (ngspice's elapsed time, two runs at a time, with other work
loading the machine to between 4 and 10 on 8 cores):

| Corner | Samples | Fallbacks | Time a sample |
|---|---|---|---|
| ss_cold | 1, 2, 3 | 1, 2, 2 | 86, 98, 330 s |
| ff_hot | 1, 2, 3 | 0, 0, 0 | 60, 90, 70 s |
| tt | 1, 2 | 0, 0 | 86, 95 s |

The staircase took 213 to 578 s a sample at ss_cold and ff_hot, and the old quarter-code sweep 32 to
45 s at tt, so tt is now about twice as slow, for one analysis at every corner. Sample 3 of ss_cold is
the outlier. Run again alone with `rusage all`, it took 343 s for 7,033 Newton iterations, and Sparse's
matrix carried 62,443 fill-ins against 11,128 in ff_hot sample 1, so the factor and solve times grew
tenfold. Sparse orders the matrix again at every operating point from scratch, which includes every
fallback, and here one of them left a poor order. The model bench takes about 20 s more than the
linearity deck on the same sample (Timed model, Results). The 0 C fallback after the first operating point,
and the second one in samples 2 and 3 of ss_cold, are left open.

## Linearity figures printed after a failed sweep

When the operating point failed (an ff_hot sample with KLU, above), the linearity deck still printed
dnl_lsb = 0 and swing_dc_vppd = 63 with stress figures of -100 V. The check before the figures named
vectors that the failed sweep never made, ngspice skipped the `if` on the error, and the deck ran on.
The old deck had the same hole in its 27 C branch. The deck now sets every name of the check to a
failing value before the sweep, and the same failed run then stopped with exit code 1 and no figure.

## Overshoot, ripple and the middle PAM-4 levels with the drawn core

With the extracted output_core the full-scale edges overshot by 19.1% at tt (11% on the schematic), a
32 GHz ripple of 30 mV rode on the held levels (15 mV on the schematic), and PAM-4 RLM fell to 0.954 at
tt sample 1. We looked at each with the shortest run that shows it.

- cells_pam4 (lane drivers, cores, bias and line, no clocks or retimers, tt sample 1) gave RLM 0.9796
  with the schematic core and 0.9532 with the extracted one (841 s), so the shift of code 21 lies in
  the analog path alone. Sorting the eye-centre samples by the symbol before them shows intersymbol
  interference of about 25 mV after a full-scale step, of opposite sign in the two views. On the
  schematic the eye centre falls on the overshoot (+1.1% of the step), with the extracted core in the
  dip after it (-1.3%). Code 21 follows code 63 in 4 of its 9 symbols and code 0 in only one, so
  the interference pulls it inside.
- In the full-scale run (tt, nominal) the far-end overshoot is formed in the line, while the near-end
  tap barely overshoots. Each steering pair moves its whole current within about 50 mV of the base
  crossing, so the current edge is a few picoseconds long whatever the base edge, and it excites the
  ladder near its cutoff. The common emitter of each stage also dips 156 mV at the crossing, and the
  recharge of its capacitance, which extraction raises by about 125 fF on the 16-unit stage, adds a
  current spike after the edge.

The residual at the eye centre of the first symbol after a full-scale step, read from the full-scale
run, follows RLM closely and takes a sixth of the time of a pam4 run, so we used it as the quick figure.
Every run below is fullscale at tt without mismatch, extracted output_core and schematic for the other
blocks, with the lane drivers' estimated wire loads still in place unless said.

| Change | Overshoot | Ripple | Eye-centre residual |
|---|---|---|---|
| as landed, retimer loads at 84 ohm | 19.1% | 31.6 mV | -2.0% |
| lane-driver output sinks halved (higher crossing) | 17.6% | 29.6 mV | |
| shaping MIMs 1.5 times the area | 17.5% | 26.1 mV | -0.4% |
| lane-driver swing 0.27 V, MIMs scaled to keep the time constant | 15.7% | 26.3 mV | -1.8% |
| the same with a MIM on each lane driver's common node | 14.4% | 33.9 mV | |
| swing 0.27 V, MIMs 1.7 times the area | 13.9% | 22.8 mV | |
| swing about 0.22 V, MIMs 1.6 times the area | 11.1% | 21.7 mV | -1.7% |
| 20 ohm rppd in series with each tap's padding MIM | 13.7% | 24.4 mV | |
| 40 ohm | 10.0% | 22.0 mV | |
| 40 ohm and swing 0.27 V | 6.2% | 18.1 mV | |
| 65 ohm and swing 0.27 V | 3.5% | 17.7 mV | -1.3% |

Damping the padding works on overshoot and ripple, but it takes the peaking that holds up the line's
bandwidth. outport at tt gave a cutoff of 24.4, 21.5, 18.7 and 16.1 GHz for 15, 25, 40 and 65 ohm,
against the specification's 24 GHz, so no damping was kept. A smaller lane-driver swing slows the
current edge and lowers the emitter dip, but it leaves the eye-centre residual where it was. With the
real load sizes for 0.22 V (wire loads removed from the lane drivers, as drawn) the pam4 bench gave RLM
0.943 at tt sample 1 and the staircase a step error of 0.533 LSB, over its 0.5 LSB row, so that was
not kept either. A MIM on the lane drivers' common node made the ripple worse.

## Retimer layout

The retimer is drawn by layout/retimer.py, which `make layout` runs in KLayout to write
build/gds/retimer.gds. Its 20 HBTs are the fixed npn13G2 cell of sg13g2_pr.gds, and the tails, loads,
bleeds and substrate ties are SG13_dev PCells. The cell is 73.6 by 78.7 um.

![retimer as drawn](retimer.png)

The master sits below the slave, and both latches are drawn from one routine, so they are identical
apart from their nets. Each latch is mirrored about the block's vertical axis. From the bottom of a
latch up:

- A ptap1 strip under the vss rail.
- The tail (w=100u ng=10) as two halves of ng=5 under the clock pair, joined on Metal2 so that LVS
  merges them into the schematic's one device.
- The clock pair, one npn13G2 each side of the axis at the same distance. The left device feeds the
  data pair's emitters and the right one the latch pair's.
- Two Metal3 emitter bars with the bleed on the axis between them (250 ohm in the master, 500 ohm in
  the slave).
- The main row of npn13G2 cells. The two copies of each latch-pair device sit next to the axis and the
  data-pair devices outside them, two copies each in the slave and one in the master, whose data bar
  is 1.3 um tall for two rows of Via2. The four collectors of each side share one
  Metal2 bar. The cross-coupling crosses the axis on Metal3 (left collectors to the right latch bases)
  and on Metal4 (right collectors to the left latch bases).
- The two loads, mirrored, and the vdd rail.

The left half holds dp, mastern and qp, and the right half dn, masterp and qn, so no signal crosses
the axis between the latches. The master's outputs climb on Metal4 to the slave's data bases in the
same columns that bring dp and dn up from the bottom edge and take qp and qn out at the top edge.
The clock lines enter from the left edge, which faces the clock spine. The master's data-side clock
device takes clkn and the slave's takes clkp, so each clock net drives one upper and one lower line,
both of the same length.

| Port | Layer | Where |
|---|---|---|
| dp, dn | Metal4 | bottom edge, left and right of the axis |
| qp, qn | Metal4 | top edge, left and right of the axis |
| clkp, clkn | Metal4 | two vertical lines on the left edge |
| vbn | Metal4 | vertical line on the right edge, joined to both tails' gates |
| vdd, vss | Metal4 | vertical lines on the right edge, joined to both latches' rails |

### Checks

| Check | Result |
|---|---|
| KLayout DRC of the PDK (one thread) | no errors |
| netgen LVS against circuits/retimer.sp | match |
| extracted wiring capacitance, all nets | 237 fF (215 fF before the current-density changes) |
| planted fault (xmasterdatan with its emitter off the data bar) | caught by LVS |

The schematic no longer carries the estimated loads on masterp, mastern, qp and qn. The drawn ones
are larger, mostly from the Metal4 columns that join the latches and the crossing of the cross-coupled
lines.

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| masterp, mastern | 5 | 15.5, 15.6 |
| qp, qn | 5 | 11.3, 11.5 |
| clkp, clkn | none | 17.9, 17.5 |
| masterdata, masterlatch | none | 12.6, 10.8 |

Note that each retimer adds about 18 fF of its own clock wiring to each clock net, beside the 30 fF that
dac_cell.sp allows for the clock spine.

### Data phase window

signoff/retimer.toml judges the retimer alone at tt, ss_cold and ff_hot with two mismatch samples a
corner. Its retimer_window bench clocks twelve extracted retimers at 16 GHz through four schematic clock
buffers, three retimers to a buffer with the 30 fF spine of dac_cell, from a 1 Vppd clock through 50 ohm.
Each retimer takes the same 40 bits of PRBS7 from a 50 ohm source with 15 ps edges, delayed by one
twelfth of a symbol (5.21 ps) more than the last, so the twelve phases span one symbol from 31.25 ps
early to 26.04 ps late against the nominal phase of dac_cell, where each bit is centred on a rising
clock edge. Each output drives a lane_driver_x16 schematic and its 15 fF wire. The deck counts the wrong
bits of each phase over 32 retimed bits (an output counts as right only 0.1 V or more on the correct
side, read three quarters of a symbol after the buffered clock edge) and prints the longest run of clean
phases times the step. The row asks for at least half a symbol (31.25 ps).

Every failing phase lies on the early side, where the data leaves before the sampling instant, because
the clock buffer delays the sampling instant by 9 to 12 ps. The late side is never reached within the
sweep, so the window is bounded there by the sweep's last phase and reads 52.08 ps when the first clean
phase is 20.83 ps early.

| Corner | Sample | Window (ps) | Earliest clean phase (ps) | Errors at nominal phase | Clock buffer delay (ps) | Smallest VCE, nominal retimer (V) |
|---|---|---|---|---|---|---|
| tt | 1 | 52.08 | -20.83 | 0 | 9.8 | 0.512 |
| tt | 2 | 52.08 | -20.83 | 0 | 10.4 | 0.526 |
| ss_cold | 1 | 52.08 | -20.83 | 0 | 11.2 | 0.538 |
| ss_cold | 2 | 46.88 | -15.63 | 0 | 11.9 | 0.549 |
| ff_hot | 1 | 52.08 | -20.83 | 0 | 8.7 | 0.460 |
| ff_hot | 2 | 52.08 | -20.83 | 0 | 9.2 | 0.472 |

These come from `signoff run signoff/retimer.toml -j 2` on commit 1c2587b (extracted retimer, C only,
clock buffer and lane driver from their schematics), which passed every check, the planted fault
included. Each run of the bench took 3 to 5 minutes, two at a time. At tt without mismatch, with the clock buffer's
schematic still carrying its estimated 5 fF loads, the bench gave the same 52.08 ps on the schematic and
on the extracted retimer, but the phase 26 ps early lost 10 bits on the schematic and 19 on the extracted
layout, and the clock buffer's delay rose from 7.9 to 10.2 ps with the retimers' drawn clock wiring. The
smallest VCE of 0.460 V at ff_hot sample 1 is over the 0.45 V of the whole-circuit row, but not by
much.

## Clock buffer layout

The clock buffer is drawn by layout/clock_buffer.py into build/gds/clock_buffer.gds. It holds eight
npn13G2 cells from sg13g2_pr.gds and SG13_dev PCells for every other device. The cell is 95.2 by
100.5 um.

![clock_buffer as drawn](clock_buffer.png)

The clkinp path (gatep, drainp, loadn, clkn) lies left of the axis and the clkinn path right of it.
From the bottom up:

- The two 20 by 20 um bias MIMs, cbias2 (vgate over vss) left of the axis and cbias1 (vcascode over vdd)
  right of it. The clock inputs come in on TopMetal1 at the bottom edge, outside them.
- The vss rail and the tail (w=250u ng=25), centred on the axis.
- The sg13_lv pair as four units of w=15u ng=6 in one row, in the order xpairp, xpairn, xpairn, xpairp,
  so the two devices share their centroid on the axis. The inner units' gate and drain lines leave the
  pair on Metal4 from the axis, over the outer units.
- The gate resistors and the 13 by 13 um coupling MIMs, mirrored, on both sides of the pair.
- The cascode pairs (two cells each side), the loads and a vdd rail, all mirrored. The base bar of the
  four cascodes is one Metal1 line, vcascode.
- The followers (two cells each side), a second vdd rail, and each sink (w=150u ng=20) right under
  the two followers that it carries, so that their emitters drop straight onto its drain bar and the
  clock lines carry no DC. clkn and clkp leave on Metal4 at the top edge, which faces the retimers.
- The rails are 2 um stacks of Metal1 to Metal3, and vdd and vss reach the top edge on 6.5 um of
  Metal4.
- The bias divider as three straight rppd strips on the right, beside the Metal4 lines of vss, vdd,
  vbn, vgate and vcascode.

| Port | Layer | Where |
|---|---|---|
| clkinp, clkinn | Metal4 | bottom edge, below the coupling MIMs' TopMetal1 feeds |
| clkn, clkp | Metal4 | top edge, left and right of the axis |
| vdd, vss | Metal4 | 6.5 um lines to the top edge |
| vbn | Metal4 | vertical line on the right edge |

| Check | Result |
|---|---|
| KLayout DRC of the PDK (one thread) | no errors |
| netgen LVS against circuits/clock_buffer.sp | match |
| extracted wiring capacitance, all nets | 323 fF |
| planted fault (the outer left unit of xpairp with its drain off the drain line) | caught by LVS |

The extraction shows the mirroring. gatep and gaten carry 12.8 and 12.5 fF, drainp and drainn 13.4 and
13.3 fF, loadp and loadn 6.7 and 6.6 fF (estimated 5 fF, now removed from the schematic), and clkp and
clkn 21.9 fF each. After the current-density changes (sinks under the followers, ng=12 pair, ng=20
sinks) clkp and clkn hold 20.3 fF each.

### Clock swing and duty cycle

signoff/clock_buffer.toml judges the buffer alone at tt, ss_cold and ff_hot with three mismatch samples
a corner. Its clock_drive bench drives the extracted buffer from a 1 Vppd, 16 GHz clock through 50 ohm
and loads it with the 30 fF spine, three retimer schematics retiming PRBS7 into lane driver inputs, and
the retimers' drawn clock wiring (54 and 53 fF, three times the retimer's extraction), which the
schematics lack. Over 16 periods after eight of warm-up it reads the smallest peak-to-peak swing of the
differential clock in one period and the share of the period it spends above zero.

| Corner | Smallest swing (Vppd), worst sample | Duty-cycle error (%), worst sample | Clock buffer delay (ps) |
|---|---|---|---|
| tt | 0.691 (sample 3) | 0.72 (sample 3) | 11.2 to 11.8 |
| ss_cold | 0.712 (sample 3) | 0.80 (sample 3) | 12.7 to 13.5 |
| ff_hot | 0.636 (sample 3) | 0.70 (sample 3) | 10.0 to 10.5 |

The rows ask for at least 0.6 Vppd and at most 2% from 50%. These come from `signoff run
signoff/clock_buffer.toml -j 2` on commit e2bf1c7 (extracted clock buffer, C only), which passed every
check, the planted fault included. Without the retimers' clock wiring (commit 1c2587b) the smallest
swing was 0.743, 0.790 and 0.678 Vppd at tt, ss_cold and ff_hot, so the wiring takes 6 to 10% of the
swing.

## Retimer tail halves that LVS would not merge

The first retimer layout joined each tail half's drain only to the clock device above it, so LVS found
four sg13_hv_nmos against the schematic's two and two tail nets in each latch. A Metal2 strap now joins
the two drain bars under the clock pair, and the halves merge.

## Bleed resistor against the latch pair

DRC failed Sal.d (0.20 um from SalBlock to unrelated Activ) and npnG2.d2 (0.90 um from unrelated
SalBlock to an HBT's TRANS) where the bleed on the axis came within 0.2 um of the inner main-row cells,
and then pSD.b (0.31 um pSD notch) between the bleed's and the cells' pSD. The main row now sits
30.4 um above the latch's base, 1.9 um higher than first drawn, which clears all three.

## Slave rails at the master's height

The first full retimer layout drew the slave's vdd rail and the top of its q columns from an absolute
height, so they landed on the master's rail. LVS found masterp and mastern merged into qn and qp, and
the slave loads' vdd ends open. Every height in a latch is now taken from the latch's own base.

## Clock buffer load taps against the cascode collectors

DRC failed M1.b (0.18 um Metal1 space) with 0.095 um between the 6 um wide Metal1 tap of each load and
the collector pads of the cascode cells at 10 and 18 um from the axis. The taps are now 4 um wide and
centred on the loads.

## Smallest retimer VCE without the estimated loads

Removing the estimated 5 fF loads from the retimer and clock buffer schematics moved the whole-circuit
row on the smallest retimer VCE during the full-scale run below its limit at ff_hot sample 1. With
`signoff sim signoff/pailine.toml fullscale --corner ff_hot --samples 2` on commit 8c2ec02 (every block
from its schematic except output_core), sample 1 gave 0.4473 V against 0.4506 V in the CI run of commit
a00fc0d, and sample 2 gave 0.4610 V. The limit is 0.45 V. The lighter collector nodes switch faster
and dip lower.

We then ran the same bench from a copy of signoff/pailine.toml under build/ that gives both blocks their
layout keys, so the extracted retimer and clock buffer sit in all three cells. Sample 2 gave 0.4588 V
and took 586 s against 377 s on the schematics. Sample 1 did not finish within the bench's 12 minutes on
a machine shared with other runs. Sample 2 is 2 mV lower with the drawn blocks than on the schematics,
so the drawn wiring does not restore the margin either. The retimer's loads and bleeds are the sizes to
change for it.

The eye-centre residual pointed at the shaping MIMs, so we ran the pam4 and staircase benches on them
(tt, extracted output_core, lane drivers without their estimated wire loads as they are now drawn,
schematic for the other blocks).

| Shaping MIMs (area against the 6 ps form) | RLM, samples 1 and 2 | Step error |
|---|---|---|
| 1.5 times in every driver | 0.9720 and 0.9753 | 0.552 LSB |
| 1.3 times in x16, 1.8 times in x4 and x1 | 0.9673 and (not finished) | 0.378 LSB |
| 1.5 times in x16, 2.0 times in x4 and x1 (built) | 0.9793 and 0.9765 | 0.410 LSB |

With the same MIM in every driver the step error went over its 0.5 LSB row at the major carries (30 to
31 and 31 to 32 at the 0.75-symbol reading point), where the weight-4 and weight-1 stages turn off a
little before the weight-16 stage turns on. The x4 and x1 drivers are lighter than x16 and so a few
picoseconds faster. Slowing them 3 ps more than x16 lines the two up and took the step error to
0.410 LSB, under the landed design's 0.400 LSB with wire loads. The built form stretches the load time
constant by 9 ps in x16 and 12 ps in x4 and x1. At ff_hot it gave RLM 0.9815 in sample 2 (sample 1 and
both ss_cold samples ran out of the bench's 25 minutes on a machine loaded with other runs), and
fullscale at ff_hot without mismatch gave 21.3% overshoot, 32.6 mV ripple and a smallest retimer VCE of
0.525 V. The overshoot and ripple targets stay open in signoff/pending with these attempts.

## Whole circuit with the drawn path

We ran pam4 (tt, samples 1 and 2) and fullscale (tt, no mismatch) once with only the retimer's
extraction added to pailine, and once with the retimer, the clock buffer and the three lane drivers all
extracted, each from a copy of signoff/pailine.toml with their layout keys. The machine carried 10 to 14
ngspice runs on 8 cores at the time. Every one of these runs was stopped by its bench's time-out
(25 minutes for pam4, 12 for fullscale) before it finished. The all-drawn pam4 runs had used 13 CPU
minutes after 17 minutes of wall time, where pam4 at tt took 10.6 minutes with output_core alone in the
CI run of a00fc0d, and the all-drawn fullscale 7.4 CPU minutes when it was stopped, against 3.4. The
drawn blocks therefore stay out of pailine for now, and the benches' time-outs were raised (fullscale 30,
pam4 and staircase 45 minutes) for the step that puts them in one kind at a time.

Two eye benches with the former two-period pattern (254 symbols) were started on the same circuits to
compare their eyes with the one-period ones, but they ran at low priority beside the CI run and were
stopped by their 90-minute time-out, so the comparison was not made.


## Retimer window at ss_cold

The CI run of 9d03ecd failed on the retimer's own configuration. With the 80 ohm loads the window bench
(twelve extracted retimers, each at another data phase) gave 52.1 ps at tt and ff_hot in about 230 s a
sample, but both ss_cold samples were still running at the bench's 10-minute time-out. The bench also
started the clock buffers from the former divider's .nodeset guesses. We reran ss_cold sample 1 by hand
from the CI run's folder in four forms at once: as in CI, with the divider's top resistor back at 8 um
(matching those guesses), with the guesses brought to the new divider, and with the retimer loads back
at 84 ohm. Only the 84 ohm form finished, in 267 s with a window of 46.9 ps and no wrong bit at the
nominal phase; the three others were still running after 7 minutes and were stopped. So the 80 ohm
loads, whose latches regenerate with less gain at 0 C, are what stalled the bench, most likely at the
phases where a latch sits near its metastable point. The loads are back at 84 ohm, the window bench and
the clock-drive bench take the new divider's guesses, and the window bench's time-out is 20 minutes. The
clock_retimer bench at ff_hot gave 0.512 V with 84 ohm against 0.523 V with 80 ohm (samples 1 and 2,
schematic retimer without its wire loads), still over the 0.50 V target. Afterwards, with 84 ohm, the window bench at ss_cold gave 46.9 ps in
samples 1 and 2 (279 and 288 s), fullscale at ff_hot gave a smallest retimer VCE of 0.507 and 0.519 V in
samples 1 and 2, and the clock_buffer configuration passed with the new guesses.


## Merged extractions

Magic's netlist of a drawn block keeps one instance for every drawn finger and fixed cell. For
output_core that is 328 devices a cell, 32 of them sg13_lv dummies with every terminal on vss, and a
whole-circuit transient spent about two thirds of its time loading them. benches/merge_devices.py now
turns each block's netlist from `signoff extract` into one with every group of parallel MOS or HBT
copies as one instance with m (the same model, sizes and nets, a MOS's drain and source either way,
junction areas and perimeters averaged per copy), leaves out devices with every terminal on one net,
and keeps every capacitor as Magic wrote it. `make merged` writes build/merged/BLOCK.spice for the six
drawn blocks, and signoff/pailine.toml gives output_core `extracted =` that file. signoff's netgen match
of the merged netlist against the schematic passed ("Circuits match uniquely").

| Block | Magic's instances | Merged | Dummies left out |
|---|---|---|---|
| output_core | 328 | 18 | 32 |
| retimer | 46 | 20 | 0 |
| clock_buffer | 86 | 20 | 0 |
| lane_driver_x16 | 44 | 15 | 0 |
| lane_driver_x4 | 24 | 15 | 0 |
| lane_driver_x1 | 19 | 15 | 0 |

fullscale at tt without mismatch, with reltol 1e-4, gave the same figures on both netlists (swing
1.8137 Vppd, power 469.50 mW, largest VCE 1.4319 V, smallest retimer VCE 0.5762 V, overshoot 18.19%,
ripple 29.21 mV in both, the overshoot differing in the fourth digit) in 51 s against 211 s, the two run
side by side (`signoff sim signoff/pailine.toml fullscale --corner tt --samples 0`, and the same with
the `extracted` key removed). In the runs of "Whole circuit on Magic's and the merged netlist" below,
made 8 at a time on 8 cores, Magic's netlist took 441 s for the staircase at tt and 449 to 525 s for
each pam4 sample, and the merged one 142 s (run alone) and 120 to 200 s (in the tolerance runs, also 8
at a time).

The earlier merge of the HBTs alone made the old DC sweep fall back to gmin stepping at tt ("Parallel
HBTs merged in the extracted core"). The present sweep on the merged netlist converged in every run we
made: linearity at tt with 10 samples, at ss_cold and ff_hot with 2 samples each, and the model at
ss_cold with 3 samples and nominal. Each linearity run went through one to five passes of dynamic gmin
stepping, every one of which completed (one on Magic's netlist), and took 7 to 13 s a sample
on a machine carrying 7 or 8 ngspice runs, against 40 to 100 s on Magic's netlist beside it. The model
runs took 9 to 12 s. The static decks are therefore well under a minute a sample at every corner.

## Mismatch of merged instances

The kit's MOS cards draw delvto and factuo once an instance with sigma over sqrt(m W L), which is the
statistics of the copies' total, as the tails' units are meant to be read. They also draw the width and
length once an instance, with sigmas of 4 nm and 2 nm that m does not scale, while Magic's netlist gives
every finger its own draw. A merged stage therefore carries its fingers' width and length error
unaveraged, about 0.2% of the stage's current for the 1 um sg13_lv units. The kit's HBT card draws its
area the same way, once an instance.

We ran the linearity bench at tt with its 10 samples on both netlists, reltol 1e-4, and again with the
sg13_lv and sg13_hv width and length sigmas set to zero in a copy of the deck. Bias draws come first in
the netlist, so vbn, vtail, vcg and vcas were equal sample by sample between the two netlists.

| Netlist | DNL mean (LSB) | DNL worst | INL mean (LSB) | INL worst | DC swing mean (Vppd) | DC swing sigma |
|---|---|---|---|---|---|---|
| Magic's | 0.031 | 0.055 | 0.021 | 0.029 | 1.8234 | 48 mV |
| merged | 0.058 | 0.111 | 0.040 | 0.067 | 1.8236 | 47 mV |
| Magic's, width and length sigmas zero | 0.026 | 0.049 | 0.019 | 0.031 | 1.8408 | 42 mV |
| merged, width and length sigmas zero | 0.035 | 0.066 | 0.024 | 0.034 | 1.8388 | 42 mV |

The swing moved by at most 4 mV in any sample, because it follows the bias, which both netlists share.
DNL and INL about doubled on the merged netlist, and most of that comes from the width and length
draws. The rest (0.009 LSB of mean DNL) is within the spread of 10 samples, and the HBT area draws may
add to it; we did not separate them. The merged netlist is thus the pessimistic one for DNL and INL,
and the worst sample still leaves the specification's DNL and INL limits with over 75% margin. The
figures in the README come from the merged netlist.

## Transient tolerance

We ran fullscale, pam4, linearity and startup at tt, ss_cold and ff_hot with 2 mismatch samples
(startup also nominal), on the merged netlist, once with reltol 1e-4 and once with 1e-3, 8 runs at a
time on 8 cores (`signoff sim CONFIG BENCH --corner C --samples 2 -j 2`, with a copy of
signoff/pailine.toml for 1e-3). tools/compare_runs.py tabulated every printed figure's change as a share
of its margin, the distance of the 1e-4 figure from the tightest limit of the rows on it. The table
below gives the largest share of each sample 1 run (nominal for startup) and its times, and
doc/tolerance.md every figure of those runs and of the nominal ones.

| Bench | Run | Time at 1e-4 (s) | Time at 1e-3 (s) | Largest change | 1e-4 | 1e-3 | Share of margin |
|---|---|---|---|---|---|---|---|
| fullscale | tt sample 1 | 56 | 39 | overshoot_pct | 17.63 | 17.83 | 2.66% |
| fullscale | ss_cold sample 1 | 50 | 38 | overshoot_pct | 13.95 | 14.11 | 4.21% |
| fullscale | ff_hot sample 1 | 70 | 39 | overshoot_pct | 20.42 | 20.70 | 2.63% |
| pam4 | tt sample 1 | 136 | 72 | rlm | 0.9875 | 0.9864 | 6.35% |
| pam4 | ss_cold sample 1 | 120 | 73 | rlm | 0.9798 | 0.9774 | 23.95% |
| pam4 | ff_hot sample 1 | 200 | 95 | rlm | 0.9888 | 0.9859 | 15.18% |
| linearity | tt sample 1 | 11 | 13 | none | | | 0.00% |
| linearity | ss_cold sample 1 | 10 | 11 | none | | | 0.00% |
| linearity | ff_hot sample 1 | 8 | 8 | none | | | 0.00% |
| startup | tt | 50 | 52 | lv_vdg_max_v | 0.59846 | 0.59847 | 0.00% |
| startup | ss_cold | 55 | 56 | vce_max_v | 1.53771 | 1.53771 | 0.00% |
| startup | ff_hot | 65 | 59 | lv_vdg_max_v | 0.60177 | 0.60172 | 0.01% |

The overshoot's margin is negative (it misses its 10% target), but fullscale also moves figures with
margin by more than 1%: the smallest retimer VCE by 0.16 mV of 10.3 mV (1.52%, ff_hot sample 1), the
largest sg13_lv VDS by 1.18% and the largest VCE by 1.09%. pam4's RLM moves by 0.001 to 0.003, up to a
quarter of its margin on the 0.97 target. So fullscale and pam4 keep reltol 1e-4, which stays the
configuration's. linearity and startup moved no figure by 1% of its margin (linearity's figures were
equal to six digits), and set reltol 1e-3 in their own decks, although neither ran faster by more than
the spread of the timings. The other benches were not compared and keep 1e-4.

## CI run time on merged netlists

With output_core merged, every transistor run is three to four times shorter, and the longest single
runs are pam4 at ff_hot (about 200 s) and the staircase (142 s), so the stuck lane stays on the
staircase's step_error row. In a run of the planted faults alone (`signoff run signoff/pailine.toml
--only faults`) the stuck lane gave step_error 1.43 LSB on the merged netlist. `make eye` took 5.4
minutes at tt (ngspice reported 316 s for the PAM-4 bench and 298 s for PAM-8, run alone on the
machine), with inner eyes of 578 and 233 mV, against 48 minutes before.

`make check` now runs the tests beside the sign-off, and the sign-off runs pailine with 6 ngspice jobs
beside the four block configurations, one after another with 2 jobs, so at most 8 ngspice runs share the
8 cores and no configuration waits for another to finish.

The first CI run in this form (clean clone of 0a37668, empty HOME, 8 cores) took 20.5 minutes and
failed on the flow alone. ORFS's own make inherited `-k -j 2` from `make check` through MAKEFLAGS and
stopped at once ("No rule to make target .../2_1_floorplan.sdc"), so the setup, hold and route rows had
no value. signoff now runs with MAKEFLAGS and MFLAGS removed from its environment, and flow/run.sh
under `make -k -j 2` with that change ran through (setup 0.0902 ns, hold 0.0228 ns). In that run pailine
finished its rows in 488 s and its faults in 152 s, about 11 minutes after the tests started, while the
four block configurations took 19.4 minutes one after another: output_core's core_ratio bench took 477 s
on Magic's netlist, and the retimer's window bench 507 s.

With the block configurations on merged netlists (below) and the flags removed, CI on a clean clone of
ebae3b6 with an empty HOME was green in 7.9 minutes on 8 otherwise idle cores (doc/runtimes.md). The
block configurations ended 3 minutes before pailine, whose faults took the last 75 s, so 2 cores idled
for about 3 minutes at the end. We left the 6 and 2 jobs as they are, because giving pailine more
would leave the block configurations on one core for the retimer's 307 s of window runs.

## Block configurations on merged netlists

The four block configurations now simulate their drawn blocks from the same merged netlists as pailine
(`extracted =`), and Magic's netlist for the merge is taken from a copy of each configuration without
that key, because `signoff extract` refuses a configuration whose project netlist is not built yet. Each
configuration passed alone with 3 or 4 jobs:

| Configuration | Row | Worst on Magic's netlist (CI of 0a37668) | Worst on the merged netlist | Rows' time |
|---|---|---|---|---|
| output_core | stage_ratio | 1.145%, ss_cold sample 3 | 0.925%, ss_cold sample 3 | 477 s on 2 jobs, 36 s on 3 |
| retimer | data phase window | 46.875 ps, tt sample 1 | 46.875 ps, tt sample 1 | 507 s on 2 jobs, 75 to 94 s a run |
| clock_buffer | clock amplitude, duty-cycle error | 0.633 V, 0.80% | 0.626 V, 0.69% | |
| lane_drivers | x16 swing, x16 edge, x1 edge (greatest) | 0.662 Vppd, 17.7 ps, 29.0 ps | 0.668 Vppd, 17.5 ps, 29.4 ps | |

The figures move within the spread of their samples, since the merged netlists draw the mismatch
differently (see "Mismatch of merged instances").

## Whole circuit on Magic's and the merged netlist

We ran pailine's whole-circuit and static benches once more on Magic's netlist of output_core, with the
same corners, samples and seeds as CI (`signoff sim` on a copy of signoff/pailine.toml without the
`extracted` key, fullscale, pam4, staircase, startup, outport, linearity, model and clock_retimer, 8
jobs), and compared every printed figure with the merged netlist's in the CI run of 0a37668 through
tools/compare_runs.py.

The runs without mismatch agree within the tolerance table's bounds. fullscale at tt, startup at
ss_cold and ff_hot and the model at all three corners moved no figure by 0.1% of its margin (the
largest, the overshoot, by 0.006 points). The staircase's step_error moved from 0.4056 to 0.4073 LSB,
1.8% of its margin, the one figure over 1%. It is the largest of 63 step errors read from the
transient, and we take the 0.05 mV as the two netlists' different device order in the matrix and their
different time steps, since no other figure of the staircase moved (LSB 28.868 mV, latency 82.5 ps in
both).

The runs with mismatch draw output_core's mismatch differently on the two netlists, so each sample
moves within the spread of the samples. The worst of each row over its samples:

| Row | Corner | Magic's netlist | Merged netlist |
|---|---|---|---|
| swing (Vppd) | tt, ss_cold, ff_hot | 1.815, 1.789, 1.817 | 1.813, 1.787, 1.816 |
| dnl (LSB) | tt, ss_cold, ff_hot | 0.055, 0.061, 0.049 | 0.111, 0.114, 0.112 |
| inl (LSB) | tt, ss_cold, ff_hot | 0.029, 0.033, 0.025 | 0.067, 0.065, 0.071 |
| pam4_rlm | tt, ss_cold, ff_hot | 0.978, 0.991, 0.982 | 0.974, 0.980, 0.989 |
| retimer_vce_run (V) | tt, ss_cold, ff_hot | 0.558, 0.583, 0.507 | 0.562, 0.588, 0.510 |
| lv_vds_run (V) | tt, ss_cold, ff_hot | 1.122, 1.088, 1.170 | 1.119, 1.084, 1.168 |
| vce_run (V) | tt, ss_cold, ff_hot | 1.437, 1.446, 1.395 | 1.436, 1.447, 1.393 |
| return_loss (dB) | tt, ss_cold, ff_hot | -22.52, -18.38, -20.87 | -22.01, -18.15, -20.91 |
| overshoot (%) | tt, ss_cold, ff_hot | 18.42, 14.40, 21.25 | 18.56, 14.40, 21.42 |
| ripple (mV) | tt, ss_cold, ff_hot | 31.25, 31.10, 35.32 | 31.51, 32.26, 32.90 |

DNL and INL double for the reason in "Mismatch of merged instances". RLM moved by up to 0.011 in one
sample (tt sample 1, 0.978 to 0.987; ff_hot sample 1, 0.999 to 0.989), while the two samples of one
corner on one netlist differ by up to 0.018, and no sample on either netlist fell under the 0.97 target.
Every other row moved by a few millivolts or less, in both directions.

## Section delay of the drawn line

The benches gave each cell's inputs t_d = 7.5 ps, the line's design value, while the taps carry the
extracted output_core and the lane drivers. We now read the delay from the line itself. outport injects
an AC current at each tap in turn, with every cell on the line at code 31, and takes the group delay of
the transimpedance to the load, averaged over 0.5 to 8 GHz. The difference between neighbouring taps is
the delay that the cells' inputs must have between them. tests/test_section_delay.py runs the same
lines on an ideal line of known sections, in both orders.

| Corner | Cell 1 to cell 2 (ps) | Cell 2 to cell 3 (ps) | Mean (ps) |
|---|---|---|---|
| tt | 7.51 | 7.61 | 7.56 |
| ss_cold | 7.28 | 7.95 | 7.61 |
| ff_hot | 7.80 | 7.27 | 7.53 |

These are from `signoff sim signoff/pailine.toml outport` at each corner without mismatch, with
output_core from its merged extraction of commit 0f1aba9 and the lane drivers from their schematics.
The two sections differ at ss_cold and ff_hot because the near-end termination moves with the rppd
corner, and its reflection reaches tap 1 first. The mean stays within 0.05 ps of 7.57 ps, so t_d is now
7.6 ps in benches/drive.inc, and the model bench reads it from there. The project rows
section_delay_first and section_delay_second hold each section within 1 ps of it at every corner.

### Tolerance of the cells' timing

pam4 ran with t_d set 1 ps short and 1 ps long at tt and at ss_cold, with 2 mismatch samples each. tt
holds the lowest RLM in the CI run of ebae3b6 (0.974, sample 2) and ss_cold the next (0.980). The runs
were made by hand from copies of the pam4 deck, with output_core from its merged extraction of commit
0f1aba9 and every other block from its schematic.

| t_d | Smallest RLM at tt | Smallest RLM at ss_cold | Wrong symbols |
|---|---|---|---|
| 6.6 ps | 0.980 | 0.968 | 0 |
| 7.6 ps | 0.970 | 0.984 | 0 |
| 8.6 ps | 0.968 | 0.988 | 0 |

A first set of these runs read build/merged while the layout of output_core was being rewritten, so
its samples ran on two different cores, and the run at 8.6 ps, tt sample 1, stopped with 'timestep too
small' in a merged steering HBT of cell 3. The set was run again on the merged netlists of a separate
checkout of 0f1aba9, and every run finished. We did not find out whether the stop came from the
half-written core or from the delay itself.

RLM at tt falls with a longer delay and at ss_cold rises with it, so the best delay moves with the
corner. Over t_d plus and minus 1 ps no symbol was wrong and RLM stayed at least 0.968, against the
specification's 0.95. The margin target of 0.97 is missed at the two ends (6.6 ps at ss_cold, 8.6 ps at
tt). Note that the pam4 post-processing places the eye centre from a latency found on a 1 ps grid, so
RLM moves by a few thousandths between delays 0.1 ps apart (0.974 at 7.5 ps and 0.970 at 7.6 ps at tt
sample 2).

## Lane common-mode range

The retimer's master data pair takes its emitters from the lane levels and its collectors from VDD
through the master loads. A lane high level above the DAC's own VDD (a serialiser on another rail, or
an IR drop on the DAC's supply) takes VCE off that pair. In the clock_retimer bench at ff_hot, with the
lane sources moved by lane_offset (schematic, no mismatch), the smallest retimer VCE fell from 0.530 V
to 0.454 V with the lanes 100 mV above VDD. A probe of the master's two pairs put the minimum 10 ps after
the clock's rising edge, in the data device whose base is high while its current falls to the bleed's
0.14 mA and its collector stays at the latched low level. So the VCE there is VDD less the load's drop,
less the lane level, plus the Vbe of the idle device.

We tried five changes to the master, each on the schematic at ff_hot with the lanes 100 mV above VDD,
the window with the drawn clock buffer and 2 mismatch samples, and fullscale at ff_hot without mismatch:

| Master change | Smallest VCE | Window (ps) | Ripple (mV) |
|---|---|---|---|
| none (84 ohm loads, two emitters a data device, 500 ohm bleed) | 0.454 V | 41.7, 52.1 | 36.6 |
| 64 ohm loads | 0.504 V | 26.0, 36.5 (drawn retimer, 10 wrong bits at the nominal phase) | 53.6 |
| 250 ohm bleed | 0.473 V | 36.5, 41.7 | 36.5 |
| one emitter a data device | 0.473 V | 41.7, 52.1 | 37.2 |
| 76 ohm loads | 0.473 V | 36.5, 41.7 | |
| one emitter and 76 ohm loads | 0.493 V | 41.7, 52.1 | 41.8 |
| one emitter and 250 ohm bleed | 0.494 V | 36.5, 41.7 | 36.7 |

A smaller master swing weakens the latch's regeneration and lets the clock through to the slave, so
the loads stay at 84 ohm. The master's data devices now have one emitter each, which carries the whole
2 mA in transparency (under the 3.5 mA rating), and the master's bleed is 250 ohm (rppd l=0.7u). Both
raise the idle device's Vbe by about 20 mV. The slave keeps two emitters and 500 ohm, since its bases
sit on the master's outputs, under VDD. The master's data bar takes two rows of Via2 for the single
copy's current.

With the drawn retimer (merged extraction) in the clock_retimer bench at ff_hot with 2 samples, the
lanes 100 mV above VDD gave 0.481 and 0.486 V, and the bench at its own levels gave 0.507 and 0.515 V
(retimer_vce_margin, target 0.50). The retimer's own configuration gave a window of 41.7 ps worst
(ss_cold sample 2) and 46.9 ps elsewhere.

The low end is set by the master's clock pairs, whose collectors follow the lane level down. Runs of
the same bench on the schematic with 64 ohm loads (the loads do not reach the clock pairs) gave 0.533 V
at ff_hot and 0.612 V at ss_cold with the lanes 400 mV below VDD, and 0.370 and 0.465 V at 600 mV below.
The single data emitter sits about 20 mV lower and takes that much off the clock pairs, so the low end
of the built form was not swept.
At the high end 200 mV above VDD gave 19 wrong bits at ff_hot. The port table gives the lane high level
as VDD - 100 mV to VDD + 100 mV, which the rows lane_cm_high_function, lane_cm_high_vce,
lane_cm_low_function and lane_cm_low_vce hold at ss_cold and ff_hot with 2 mismatch samples (benches
lane_cm_high and lane_cm_low, the clock_retimer bench with the lane sources moved).

## Current density of the drawn blocks

The first drawn wires were sized for signal and for 1 mA per um of width on every metal, and several
carried DC well over what thin aluminium carries for a product's life. The clock buffer's followers sent
3.3 mA each through the 0.8 um clock bar, one via and 20 um of the 0.8 um clock line to sinks above the
rails, kit.mos() left every source stripe at the PCell's 0.16 um of Metal1, and the x16 driver's 0.8 um
tail bar carried its whole 1.7 mA for a held code.

The limits are those of the SG13G2 Process Specification (Rev. 1.2), section 2.15 "Maximum Current
Densities", rated for 11 years at 105 C, which we read from the kit's PDF with a short text extraction:

| Layer | Limit |
|---|---|
| Metal1, 0.16 to 0.36 um wide | 0.36 mA a line |
| Metal1, over 0.36 um | 1 mA per um |
| Metal2 to Metal5, 0.2 to 0.3 um wide | 0.6 mA a line |
| Metal2 to Metal5, over 0.3 um | 2 mA per um |
| Contact | 0.3 mA a cut |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |

rppd carries 1.2 mA per um of width (section 2.8). The contact rating covers square cuts only, so the
rppd PCells' contact bars are judged with their resistor at the rppd rating.

The currents come from benches/held_currents.sp: the operating point of one cell at ff_hot (3.465 V,
85 C) without mismatch, every lane held at 1, clock at its common mode (`make currents`, outside CI,
which gave a cell supply of 51.2 mA with the blocks as built), with every block from its schematic except output_core, which is its merged extraction. The other code is the mirror image. The clock inputs are
AC coupled, so a stopped clock leaves the buffer's gates at vgate and every clock pair split, and the
average of a running clock is the DC that the limits apply to. "Peak" below is a device carrying its
whole tail at one clock phase. Cut counts and widths are read from the built GDS.

Changes made for the table:
- kit.mos() gives every source stripe a Metal2 riser like the drains', with a Via1 cut every 0.5 um,
  onto a source bar on Metal1 and Metal2. A block may stack Metal3 over both risers, or keep bare
  Metal1 sources where an inner stripe carries under 0.36 mA (output_core's devices and the clock
  buffer's sinks, to keep the extra capacitance off tail16 and the clock lines).
- The clock buffer's sinks sit under the two followers that each carries, so the emitters drop onto the
  sink's drain bar and the clock lines join that node to the pins with no DC. The pair is ng=12 (four
  units of 6, in the p, n, n, p order) with stacked risers, the sinks ng=20, the rails 2 um stacks and
  the vdd and vss lines and pins 6.5 um of Metal4. The clock lines went from 21.9 to 20.3 fF.
- lane_driver: tail drain bar 1.8 um (was 0.8), two rows of Via1 on every collector, at least four
  rows on each load lead, and the vdd stack down to the common resistor's head.
- retimer: rails 1.5 um, vdd and vss lines 3 um with 10 to 15 Via3 cuts a rail, loads landing on
  their collector bars through Metal2 pads with 30 or more cuts, clock collectors onto the emitter bars
  with 7 and 8 Via2 cuts.
- output_core: stage 4 tail bar 1.6 um (was 1 um), 9 cuts on the stage 4 steering emitters (were 3),
  3 cuts on the tap-column stacks (was 1), wider source and drain stubs on the gate row with 8 to 24
  cuts, and an 8 um vss pin.

| Block | Path | Layer | Width or cuts | Current at ff_hot | Limit |
|---|---|---|---|---|---|
| clock_buffer | tail (ng=25, 10 um fingers), inner stripe | Metal2 riser | 0.3 um | 0.38 mA | 0.6 mA |
| clock_buffer | tail source bar to vss, drain bar to the pair | Metal1 and Metal2 | 22.4 um | 4.76 mA | 45 mA |
| clock_buffer | pair (ng=12, 2.5 um fingers), inner stripe | Metal2 and Metal3 risers | 0.3 um each | 0.40 mA (0.79 peak) | 1.2 mA |
| clock_buffer | pair stripe to its risers | Via1 and Via2 | 4 cuts each | 0.40 mA (0.79 peak) | 1.6 mA |
| clock_buffer | pair stripe | Contact | 7 cuts | 0.40 mA (0.79 peak) | 2.1 mA |
| clock_buffer | pair unit source bar to the sheet | Via1 and Via2 | 6 cuts each | 1.19 mA (2.38 peak) | 2.4 mA |
| clock_buffer | pair unit drain bar to its strap | Via2 | 6 cuts | 1.19 mA (2.38 peak) | 2.4 mA |
| clock_buffer | pair unit drain strap | Metal3 | 3.5 um | 1.19 mA (2.38 peak) | 7.0 mA |
| clock_buffer | drainp and drainn lines to the cascodes | Metal3 (Metal4 on the right, 48 Via3) | 1.6 um | 2.38 mA (4.76 peak, over) | 3.2 mA |
| clock_buffer | cascode emitter strap, each of four | Metal2 | 1.85 um | 1.19 mA | 3.7 mA |
| clock_buffer | cascode emitter to its drain line | Via2 (and Via3) | 9 cuts | 1.19 mA | 3.6 mA |
| clock_buffer | cascode collector | Via1 | 6 cuts | 1.19 mA | 2.4 mA |
| clock_buffer | cascode collectors to the load | Metal2 | 2.0 um | 1.19 mA | 4.0 mA |
| clock_buffer | load pad | Via1, Metal1 | 28 cuts, 4 um | 2.38 mA | 11.2 mA, 4.0 mA |
| clock_buffer | load, rppd w=6u, contact bars included | rppd | 6 um | 2.38 mA | 7.2 mA |
| clock_buffer | vdd rail under the loads | Metal1 to Metal3 | 2 um | 4.76 mA | 10 mA |
| clock_buffer | follower emitter strap onto the sink drain bar, each of four | Metal2 | 1.85 um | 1.66 mA | 3.7 mA |
| clock_buffer | follower collector | Via1 | 7 cuts | 1.66 mA | 2.8 mA |
| clock_buffer | vdd rail over the followers | Metal1 to Metal3 | 2 um | 6.62 mA | 10 mA |
| clock_buffer | sink drain bar between the emitters | Metal2 | 0.8 um | 0.66 mA | 1.6 mA |
| clock_buffer | sink (ng=20, 7.5 um fingers), inner drain stripe | Metal2 riser, Via1 | 0.3 um, 14 cuts | 0.33 mA | 0.6 mA, 5.6 mA |
| clock_buffer | sink inner source stripe | Metal1 | 0.16 um | 0.33 mA | 0.36 mA |
| clock_buffer | sink source plate to the vss rail | Metal1 and Metal2 | 17.9 um | 3.31 mA | 54 mA |
| clock_buffer | vss rails under the sinks and under the tail | Metal1 to Metal3 | 2 um | 6.62 and 4.98 mA | 10 mA |
| clock_buffer | vss and vdd lines to the pins | Metal4 | 6.5 um | 11.6 mA at the pin | 13 mA |
| clock_buffer | vss and vdd lines onto their rails | Via3 | 48 to 52 cuts | 6.62 mA | 19.2 mA |
| clock_buffer | clkp, clkn from the emitters' node to the pins | Metal4 | 0.8 um | no DC | |
| retimer | vdd and vss lines and pins | Metal4 | 3.0 um (was 2.0) | 4.10 mA | 6.0 mA |
| retimer | vdd and vss lines onto each latch's rails | Via3 | 10 to 15 cuts (were 3 to 6) | 2.05 mA | 4.0 mA |
| retimer | vdd and vss rails | Metal1 to Metal3 | 1.5 um (was 1.0) | 2.05 mA | 3.0 mA |
| retimer | vss rail to the tail sources | Metal1 | 20.7 um | 2.05 mA | 20.7 mA |
| retimer | tail drain bar of each half, and the strap between halves | Metal2 | 0.8 um | 1.03 mA | 1.6 mA |
| retimer | clock device emitter and collector risers | Metal2 | 1.85 um | 1.03 mA (2.05 peak) | 3.7 mA |
| retimer | clock device collector | Via1 | 6 and 8 cuts | 1.03 mA (2.05 peak) | 2.4 mA |
| retimer | clock collector onto its emitter bar | Via2 | 7 and 8 cuts (were 3 and 4) | 1.03 mA (2.05 peak) | 2.8 mA |
| retimer | data and latch pair emitter bars | Metal3 | 0.8 um | 1.03 mA (2.05 peak, over) | 1.6 mA |
| retimer | latch pair and slave data pair copy, emitter onto its bar | Via2 | 3 or 4 cuts | 0.51 mA (1.03 peak) | 1.2 mA |
| retimer | master data device (one copy), emitter onto its 1.3 um bar | Via2 | 8 cuts | 0.92 mA (2.05 peak) | 3.2 mA |
| retimer | pair copy collector | Via1 | 6 or 8 cuts | 0.51 mA, 0.92 mA in the master data device (2.05 peak) | 2.4 mA |
| retimer | collector bar, load to the collectors of one side | Metal2 | 0.9 um | 1.03 mA (2.05 peak, over) | 1.8 mA |
| retimer | load lead | Metal1 | 2.96 um | 2.04 mA | 2.96 mA |
| retimer | load lead onto the collector bar through a Metal2 pad | Via1 | 30 and 36 cuts (were 5 and 6) | 2.04 mA | 12 mA |
| retimer | load, rppd w=3u, contact bars included | rppd | 3 um | 2.04 mA | 3.6 mA |
| retimer | vdd rail down to each load head | Via1 and Via2 | 12 or 18 cuts (were 6) | 2.04 mA | 4.8 mA |
| lane_driver_x16 | vdd pin on the axis | Metal3 | 4.0 um | 6.41 mA | 8.0 mA |
| lane_driver_x16 | vdd bar into the common resistor's head | Metal1 to Metal3 | 5.96 um, 96 Via1 and 96 Via2 | 5.52 mA | 5.96 mA on Metal1 alone |
| lane_driver_x16 | common resistor, rppd w=6u, contact bars included | rppd | 6 um | 5.52 mA | 7.2 mA |
| lane_driver_x16 | plate under the common resistor | Metal1 and Metal2, Via1 | 2.0 um, 52 cuts | 5.52 mA | 20.8 mA |
| lane_driver_x16 | followers' collector strap on the axis | Metal2, Via2 | 4.0 um, 24 cuts | 3.84 mA | 8.0 mA, 9.6 mA |
| lane_driver_x16 | common bus | Metal3 | 2.0 um | 1.95 mA a side | 4.0 mA |
| lane_driver_x16 | follower collector | Via1 | 6 or 8 cuts (were 3 or 4) | 0.98 mA | 2.4 mA |
| lane_driver_x16 | follower collector riser onto the bus | Metal2, Via2 | 1.85 um, 9 or 12 cuts | 0.98 mA | 3.7 mA, 3.6 mA |
| lane_driver_x16 | follower emitter strap to its sink | Metal2 | 1.85 um | 0.98 mA | 3.7 mA |
| lane_driver_x16 | output sink drain bar | Metal2 | 0.8 um | at most 0.98 mA | 1.6 mA |
| lane_driver_x16 | output sink source strap to the vss bar | Metal1 | 8.2 um | 1.94 mA | 8.2 mA |
| lane_driver_x16 | tail drain bar | Metal2 | 1.8 um (was 0.8) | 1.68 mA | 3.6 mA |
| lane_driver_x16 | pair emitter strap, pair collector | Metal2, Via1 | 1.85 um, 6 or 8 cuts | 0.83 mA | 3.7 mA, 2.4 mA |
| lane_driver_x16 | pair collector bar, inner to outer copy | Metal2 | 1.29 um | 0.83 mA | 2.58 mA |
| lane_driver_x16 | load lower lead | Metal1 and Metal2, Via1 | 1.96 um, 12 and 16 cuts (were 6 and 8) | 1.66 mA | 1.96 mA, 4.8 mA |
| lane_driver_x16 | load, rppd w=2u | rppd | 2 um | 1.66 mA | 2.4 mA |
| lane_driver_x16 | tail sink source strap | Metal1 | 7.3 um | 1.68 mA | 7.3 mA |
| lane_driver_x16 | vss bar each side of the pin, vss pin | Metal1 and Metal2 | 3.0 um, 4.0 um | 3.23 mA, 6.40 mA | 6.0 mA, 8.0 mA |
| lane_driver_x4 | vdd and vss pins | Metal3, Metal2 | 4.0 um | 3.21 mA | 8.0 mA |
| lane_driver_x4 | vdd bar into the common resistor's head | Metal1 to Metal3 | 2.96 um, 45 Via1 and 45 Via2 | 2.65 mA | 2.96 mA on Metal1 alone |
| lane_driver_x4 | common resistor, rppd w=3u | rppd | 3 um | 2.65 mA | 3.6 mA |
| lane_driver_x4 | plate under the common resistor | Via1 | 18 cuts | 2.65 mA | 7.2 mA |
| lane_driver_x4 | followers' strap on the axis | Metal2 | 4.0 um | 1.81 mA | 8.0 mA |
| lane_driver_x4 | follower collector, riser onto the bus | Via1, Via2 | 6, 9 cuts | 0.92 mA | 2.4 mA, 3.6 mA |
| lane_driver_x4 | follower emitter strap, output sink drain bar | Metal2 | 1.85 um, 0.8 um | 0.92 mA, 0.46 mA | 3.7 mA, 1.6 mA |
| lane_driver_x4 | tail drain bar | Metal2 | 1.8 um (was 0.8) | 0.84 mA | 3.6 mA |
| lane_driver_x4 | pair emitter strap, pair collector | Metal2, Via1 | 1.85 um, 6 or 8 cuts | 0.83 mA | 3.7 mA, 2.4 mA |
| lane_driver_x4 | load lower lead | Metal1 and Metal2, Via1 | 0.96 um, 4 and 8 cuts (were 1 and 2) | 0.83 mA | 0.96 mA, 1.6 mA |
| lane_driver_x4 | load, rppd w=1u | rppd | 1 um | 0.83 mA | 1.2 mA |
| lane_driver_x4 | output sink and tail sink source straps | Metal1 | 3.8 um | 0.91 mA | 3.8 mA |
| lane_driver_x1 | vdd and vss pins | Metal3, Metal2 | 4.0 um | 2.14 mA | 8.0 mA |
| lane_driver_x1 | vdd bar into the common resistor's head | Metal1 to Metal3 | 1.96 um, 24 Via1 and 24 Via2 | 1.69 mA | 1.96 mA on Metal1 alone |
| lane_driver_x1 | common resistor, rppd w=2u | rppd | 2 um | 1.69 mA | 2.4 mA |
| lane_driver_x1 | plate under the common resistor | Via1 | 12 cuts | 1.69 mA | 4.8 mA |
| lane_driver_x1 | followers' strap on the axis | Metal2 | 4.0 um | 1.06 mA | 8.0 mA |
| lane_driver_x1 | follower collector, follower emitter strap | Via1, Metal2 | 6 cuts, 1.85 um | 0.54 mA | 2.4 mA, 3.7 mA |
| lane_driver_x1 | middle drain of the two-finger output sink | Metal2 riser, Via1, Contact | 0.3 um, 24 and 36 cuts | 0.54 mA | 0.6 mA, 9.6 mA, 10.8 mA |
| lane_driver_x1 | output sink source strap | Metal1 | 2.1 um | 0.54 mA | 2.1 mA |
| lane_driver_x1 | tail drain bar | Metal2 | 1.8 um (was 0.8) | 0.63 mA | 3.6 mA |
| lane_driver_x1 | pair emitter strap, pair collector | Metal2, Via1 | 1.85 um, 6 or 8 cuts | 0.63 mA | 3.7 mA, 2.4 mA |
| lane_driver_x1 | load lower lead | Metal1 and Metal2, Via1 | 0.96 um, 4 and 8 cuts (were 1 and 2) | 0.63 mA | 0.96 mA, 1.6 mA |
| lane_driver_x1 | load, rppd w=1u | rppd | 1 um | 0.63 mA | 1.2 mA |
| output_core | tail unit source bar and row line to the tap columns | Metal1 and the unit's Metal2 bar | 0.85 um | up to 0.61 mA | 0.85 mA |
| output_core | row line to a vss strip | Via1 and Via2 | 3 cuts each (was 1) | 0.61 mA | 1.2 mA |
| output_core | vss strip over an inner tap column | Metal3 | 2 um | 3.0 mA | 4.0 mA |
| output_core | vss bar under the array, vss pin | Metal1 to Metal3, Metal3 | 5 um, 8 um | 12.7 mA | 25 mA, 16 mA |
| output_core | unit drain bar to its track | Via2 | 4 cuts | 0.61 mA | 1.6 mA |
| output_core | sink track, at most three stage 16 units | Metal3 | 1.5 um | 1.81 mA | 3.0 mA |
| output_core | stage 16, 4 and 1 tracks onto their sink bars | Via2 | 12, 4 and 3 cuts | 1.81, 1.21 and 0.61 mA | 4.8, 1.6 and 1.2 mA |
| output_core | sink16, sink4 and sink1 bars | Metal2 | 3, 1.4 and 0.8 um | up to 3.0, 1.21 and 0.61 mA | 6.0, 2.8 and 1.6 mA |
| output_core | stage 16 source stubs, sink bar to the common-gate device | Metal3 | 2.3 um | 0.69 mA, near 3.0 mA for the innermost two (a bound) | 4.6 mA |
| output_core | stage 16 source stub ends | Via2 | 24 and 12 cuts | near 3.0 mA | 9.6 mA, 4.8 mA |
| output_core | stage 4 source stub, one a half | Metal3, Via2 | 2.3 um, 10 and 15 cuts | 1.21 mA | 4.6 mA, 4.0 mA |
| output_core | xgate16 (ng=64, 9.5 um fingers), inner source stripe | Metal1 | 0.16 um | 0.30 mA | 0.36 mA |
| output_core | xgate16 drain stripe | Metal2 riser, Via1 | 0.3 um, 18 cuts | 0.30 mA | 0.6 mA, 7.2 mA |
| output_core | xgate16 drain bar, inner part of a half to the first stub | Metal2 | 2.0 um | 1.41 mA | 4.0 mA |
| output_core | stage 16 and stage 4 drain stubs | Metal3, Via2 | 1.3 um, 8 cuts | up to 1.75 mA | 2.6 mA, 3.2 mA |
| output_core | tail16, tail4 and tail1 bars | Metal3 (and Metal4 for tail16) | 4, 1.6 and 1.0 um | 9.68, 2.42 and 0.61 mA | 16, 3.2 and 2.0 mA |
| output_core | steering emitter onto its tail bar, stages 16, 4 and 1 | Via2 | 21, 9 and 3 cuts | 1.21, 1.21 and 0.61 mA | 8.4, 3.6 and 1.2 mA |
| output_core | steering emitter strap, collector to cascode emitter | Metal2, Via1 | 1.85 um, 6 cuts | 1.21 mA | 3.7 mA, 2.4 mA |
| output_core | cascode collector to the output bar | Via1 to Via3 | 6 cuts each | 1.21 mA | 2.4 mA |
| output_core | outp and outn bars and pins | Metal4 and Metal5 | 12 um and 10 um | 12.7 mA | 44 mA |

The npn13G2 cell's own wiring is the kit's and has no row. The largest emitter current, 2.05 mA at the
peak of a retimer clock device, is under the process specification's ICMAX of 3.5 mA.

Three paths carry more than their limit at one clock phase, although their averages are within it: the
clock buffer's drainp and drainn lines (4.76 mA at the peak of the clock on 1.6 um, limit 3.2 mA) and the
retimer's emitter bars and collector bars (2.05 mA on 0.8 and 0.9 um, limits 1.6 and 1.8 mA). Because
the clock inputs are AC coupled, no held state puts the peak on them for longer than a clock phase.

Design failures met on the way:
- The operating point of one cell at ff_hot failed with 'timestep too small' in the clock buffer's
  cascodes, the trap of the whole circuit's first operating point. held_currents now carries the
  clock_retimer bench's nodesets on the clock buffer, and converges.
- The first Metal2 source bar in kit.mos() came 0.2 um from the lane drivers' vss bar (M2.b, 0.21 um),
  and was moved up by 0.05 um. The wider bars then moved output_core's source stubs into a notch
  against a track (M3.b), and keeping the stubs clear of every track left the stage 1 half without a
  stub, which LVS found as sink1 open. Stubs now keep 0.3 um from tracks of their own net and 0.6 um
  from others, and slide along the bar past a track.
- Source risers on output_core's units and common-gate devices raised tail16 from 125 to 167 fF and
  sink16 from 204 to 278 fF, and fullscale at ff_hot went from 21.7% to 22.5% overshoot and from 36.4
  to 39.5 mV ripple. No inner stripe there carries over 0.30 mA, so output_core keeps bare Metal1
  sources.
- The clock buffer's first rewrite raised clkp from 21.9 to 31.1 fF, mostly from source risers beside
  the sink's drain risers. The sinks keep bare Metal1 sources at ng=20 (0.33 mA an inner stripe) and
  the clock lines hold 20.3 fF. Stacking the pair's risers raised its drain-source capacitance from 4.3
  to 18 fF, which moved the clock swing by 0.4 mV.
- The first retimer joined each rail to its supply line with 3 Via3 cuts (1.2 mA for 2.05 mA), landed
  each load through 5 or 6 Via1 cuts, and its 2 um supply lines carried 4.1 mA against 4.0 mA.
- The x4 and x1 drivers' 1 um loads reached the collectors through one or two Via1 cuts (0.4 to 0.8 mA
  for 0.83 and 0.63 mA). Filling the whole lead with Via1 added 0.6 fF to each load node, and filling
  its top 2.47 um (at least four rows) adds 0.13 to 0.17 fF.
- 0.4 um risers on the output sinks added 2.5 fF to outp in x16 through coupling to the source risers
  beside them. The 0.3 um risers are within the limit and were kept.
- `signoff extract` writes build/extracted/CELL.spice under the project root whatever `--out` names,
  and a trial extraction once replaced the shared one while `make merged` ran. Trial extractions now
  run from a scratch root, and build/merged is rebuilt before a run that reads it.

## Ripple with the floorplan's wire estimates

The floorplan of the cell gave smaller wires between the blocks than the earlier guesses (spine 16.7 and
19.3 fF a side against 30, retimer to driver about 5 fF against 15). The held levels then carry more of
the retimers' 32 GHz clock feedthrough. fullscale at ss_cold with 2 samples gave ripple of 37.9 and
33.9 mV with the floorplan's values and 32.6 and 28.7 mV with the old guesses, every other block as
built (hand runs from a copy of the deck on the old dac_cell). The ripple target of 15 mV was missed
before and stays on signoff/pending. The floorplan's values are the better estimate, so they stay.

## Block benches driven and loaded as in the cell

The block benches used to drive and load the drawn blocks unlike the cell. lane_drive drove the lane
drivers with 0.25 V through 110 ohm, the retimer of an earlier form, and retimer_window clocked the
extracted retimers from the clock buffer's schematic with an estimated spine.

- lane_drive now drives the drivers from three retimers clocked by a clock buffer, both from their
  merged extractions ([[cell]] entries in signoff/lane_drivers.toml), with the floorplan's spine, q and
  base wires. It starts from an operating point with the nodesets of clock_retimer and the four bias
  nets instead of a 100 ns power-up, so a run takes about 8 s. The retimer gives 0.20 to 0.26 Vppd at
  ff_hot, about half the old drive. With schematic retimers and buffer and their drawn wiring added as
  lumped capacitors (the CI run of 881fb2d) the x16 swing fell to 0.592 Vppd and its fastest edge to
  16.0 ps at ff_hot, and with both blocks extracted (the CI run of 810a3c7) to 0.585 Vppd and 15.7 ps,
  against limits of 0.55 Vppd and 14 ps. The worst overshoot
  at the bases was 8.8% (x16, ff_hot, hand run on the lumped form).
- retimer_window clocks the retimers from the clock buffer's merged extraction (its [[cell]] in
  signoff/retimer.toml). At tt the drawn buffer adds 3.5 to 3.7 ps of clock delay against its
  schematic, more than twice the hand estimate of 1.5 ps, and the window fell from 52.1 to 41.7 to
  46.9 ps, all of it on the early side. The CI run of 881fb2d gave 41.7 ps at worst (ss_cold sample 2).
- The floorplan of the cell (README, "Cell floorplan", tools/floorplan.py) sets the wires between
  blocks. With the clock buffer unturned left of the retimers the two spine lines came out at 18.1 and
  23.4 fF, because its clkn pin sits 38 um farther away. Turned a quarter, so that its outputs face the
  retimers, it gives 16.7 and 19.3 fF. The rest of the difference is retimer Metal3 under the upper
  line.
- The per-um estimate is 4 to 18% under Magic's extraction of the same wires drawn over the blocks'
  metal (hand run, not kept), mostly on ckp, ckn and s16, which run over other blocks' metal. Fringe
  strips beside each wire changed the estimate by under 4%, so they were left out.
- The lumped form went stale whenever the buffer or the retimer was redrawn (the buffer's output
  wiring read 20.3 to 31.1 fF during the current-density work), so the bench now takes both blocks'
  merged extractions.

## Space beside wide lines

M2.e of the SG13G2 Process Layout Rules asks for 0.24 um of Metal2 beside a line over 0.39 um wide,
over a run of more than 1.0 um. In npn13G2 the emitter Metal2 ends 0.24 um below the foot of the
collector Metal1, and the lane drivers' emitter and collector straps are both 1.85 um wide, so the
emitter straps end at the cell's emitter Metal2 (EMITTER_TOP in layout/lane_driver.py). Ended 15 nm
higher, they leave 0.225 um and one M2.e fault at each transistor: 10 in lane_driver_x16 and 6 in
each of the x4 and x1.

- The kit's deck reports none of those faults (run_drc.py in deep mode on the three sizes, and in flat
  mode on the x4): it measures Mn.e as a separation from the layer's wide copy with shielding on, and
  the coincident edge of each line's own wide copy shields the pair. The same separation without
  shielding finds all 22.
- layout/wide_space.py measures M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5 without shielding, keeps
  the pairs with no metal between them, and takes the values from the kit's rule table. Its tests run it
  on the six blocks (no fault), on 16 small layouts with known answers, and on the lane driver with the
  strap ended 15 nm higher (tests/faults/wide_space_emitter.patch: 6 faults in the x4, at the transistors).
