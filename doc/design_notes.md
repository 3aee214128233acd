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

## Drain-gate stress printed as a negative number

The first linearity deck printed the largest drain-minus-gate voltage of the tail units, which is negative
because every gate sits above its drain, and a negative figure can meet a lone maximum by its sign alone.
The deck now prints the largest magnitude, as the stress probes of the transient decks do.

## Full-scale overshoot and PAM-4 levels at ss_cold

Full-scale edges overshoot by about 0.35 V and settle within about 20 ps, with a 16 GHz ripple of about
20 mV from the clock (fullscale and pam4 benches, tt, schematic). At ss_cold the PAM-4 levels at the eye
centre come out at -0.820, -0.258, 0.270 and 0.814 V, so the middle step is short and RLM is 0.935 against
the specification's 0.95 (pam4 bench, ss_cold, schematic, no mismatch). The DC transfer at ss_cold is
linear to 0.006 LSB, so the error is in settling. This row stays pending until the output stage's edges are
tuned.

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

## Dead-lane check could not run

A copy of the project with cell 3's weight-1 lane held at 0 at the DAC's pins was run through the staircase
bench at tt, to show that step_error catches it. Its operating point failed in the same way, without
mismatch, so the check gave no figure. The step_error row is in place and meets 0.5 LSB on the working
design (0.21 LSB at tt, staircase bench in the CI run), but its catch of a dead lane is not yet shown by a run.

## Measures that printed extra figures

In the drive_check deck, `meas` printed its own `name = value` lines, which signoff would judge as figures,
and `meas` on `v(a,b)` failed. The deck now sends `meas` output to /dev/null and measures `let` difference
vectors.

## Run times not recorded

The first CI run printed no time for any bench, because the run-time script looked for ngspice's "Total
analysis time" line, while `rusage totalcputime` at the end of a batch deck prints "Total elapsed time". The
script now reads the elapsed time, which for a single-threaded run is its CPU time while no core is shared.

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

## Linearity staircase at tt (open)

With 36 ns holds and 6 ns ramps every ff_hot and ss_cold sample ran, but at tt samples 1, 2, 4, 5 and
9 lost their timestep during a ramp between 1.2 and 2.2 us (codes 33 to 61), again with ngspice naming
a lane-driver or core HBT of cell 1. Every op at t = 0 converged. A 0.25 ns step limit rescued the one
ff_hot sample we tried it on (at twice the run time) and has not been run at tt. The old DC sweep,
without the nodesets, converged in every tt sample of the last CI run, and it is the fallback for tt
if the staircase cannot be made robust there.
