# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
close to its CPU time while no core is shared. The table comes from the CI run of 2026-12-21 on an 8-core
machine (`bash .ci/run` on a clean clone of commit cf11c10, extracted output_core in all three cells),
through `tools/runtimes.py`, which CI prints at the end of every run. Two crossed-corner runs at the lowest
priority (`nice -n 19`) shared the machine for the first 17 minutes, so some times are a little long.
The whole CI run took 54.3 minutes, of which the pailine configuration's rows took 39.5 minutes and its
planted fault (a staircase at tt) 10.7 minutes. That is over the 30 minutes that CI aims at.

| Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|
| clock_retimer | ff_hot | 2 | 12 | 22 |
| clock_retimer | ss_cold | 2 | 9 | 16 |
| clock_retimer | tt | 2 | 11 | 21 |
| fullscale | ff_hot | 2 | 380 | 718 |
| fullscale | ss_cold | 2 | 321 | 630 |
| fullscale | tt | 3 | 334 | 883 |
| linearity | ff_hot | 10 | 591 | 3509 |
| linearity | ss_cold | 10 | 822 | 4786 |
| linearity | tt | 10 | 546 | 1039 |
| outport | ff_hot | 2 | 152 | 291 |
| outport | ss_cold | 2 | 135 | 205 |
| outport | tt | 2 | 257 | 335 |
| pam4 | ff_hot | 2 | 733 | 1412 |
| pam4 | ss_cold | 2 | 627 | 1251 |
| pam4 | tt | 2 | 727 | 1414 |
| staircase | tt | 1 | 589 | 589 |
| startup | ff_hot | 1 | 272 | 272 |
| startup | ss_cold | 1 | 281 | 281 |
| all | | 58 | | 17672 |

The linearity bench at 0 C and 85 C dominates, with 5 to 14 minutes a sample, because its staircase keeps
short steps in every ramp to hold its timestep (design notes, "Linearity at 0 C and 85 C"). At 27 C its
DC sweep takes under a minute a sample, except tt sample 6 (546 s) and sample 8 (125 s), where some sweep
points fell back to gmin stepping. Magic's extraction of output_core has one instance a drawn device, which
makes a whole-circuit transient about 2.8 times as long as on the schematic (fullscale at tt took 93 s on
the schematic and 261 to 334 s with the extracted core). The longest transient in CI is pam4 at 10 to 12
minutes a sample.
