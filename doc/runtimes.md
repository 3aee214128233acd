# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
close to its CPU time while no core is shared. The table comes from the CI run of 2026-12-21 on an 8-core
machine that ran nothing else (`bash .ci/run` on a clean clone of commit 810a3c7 with an empty HOME,
output_core merged and extracted in all three cells, the other blocks of pailine from their schematics,
the four block configurations on their merged netlists), through `tools/runtimes.py`, which CI prints at
the end of every run. The model bench's time is its ngspice run. The logic bench, the reset test and
the flow print no ngspice time, and neither does output_core's own bench (core_ratio), so none of them
has a row.

The whole CI run took 9.3 minutes, and the one before it, on commit 881fb2d with the lane drivers'
bench on schematic retimers and the same pailine figures, 10.2 minutes. `make check` ran the tests
(240 passed in 4.5 minutes) beside the sign-off, in which pailine ran with 6 ngspice jobs and the four
block configurations one after another with 2. pailine took its rows in 408 s and its three planted
faults in 103 s, so it set the wall time. The retimer's configuration took 5.5 minutes, of which 4.0
were its window bench, now clocked by the drawn clock buffer, and the other three configurations under
1.6 minutes each. Against the CI run of ebae3b6 (7.9 minutes, 1,721 s of ngspice time) the runs took
2,226 s. The two lane common-mode benches add 44 s, the lane_drive bench with its drawn retimers and
clock buffer 85 s, and pam4 ran about a fifth longer a run.

| Configuration | Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|---|
| clock_buffer | clock_drive | ff_hot | 3 | 4 | 10 |
| clock_buffer | clock_drive | ss_cold | 3 | 3 | 9 |
| clock_buffer | clock_drive | tt | 3 | 5 | 11 |
| lane_drivers | lane_drive | ff_hot | 3 | 9 | 27 |
| lane_drivers | lane_drive | ss_cold | 3 | 10 | 27 |
| lane_drivers | lane_drive | tt | 3 | 12 | 31 |
| pailine | clock_retimer | ff_hot | 2 | 7 | 12 |
| pailine | clock_retimer | ss_cold | 2 | 6 | 12 |
| pailine | clock_retimer | tt | 2 | 7 | 13 |
| pailine | fullscale | ff_hot | 2 | 56 | 98 |
| pailine | fullscale | ss_cold | 2 | 40 | 81 |
| pailine | fullscale | tt | 3 | 43 | 123 |
| pailine | lane_cm_high | ff_hot | 2 | 6 | 12 |
| pailine | lane_cm_high | ss_cold | 2 | 5 | 10 |
| pailine | lane_cm_low | ff_hot | 2 | 6 | 11 |
| pailine | lane_cm_low | ss_cold | 2 | 6 | 11 |
| pailine | linearity | ff_hot | 10 | 7 | 57 |
| pailine | linearity | ss_cold | 10 | 11 | 74 |
| pailine | linearity | tt | 10 | 9 | 71 |
| pailine | model | ff_hot | 4 | 7 | 23 |
| pailine | model | ss_cold | 4 | 8 | 27 |
| pailine | model | tt | 4 | 7 | 26 |
| pailine | outport | ff_hot | 2 | 25 | 47 |
| pailine | outport | ss_cold | 2 | 12 | 22 |
| pailine | outport | tt | 2 | 20 | 31 |
| pailine | pam4 | ff_hot | 2 | 151 | 274 |
| pailine | pam4 | ss_cold | 2 | 115 | 227 |
| pailine | pam4 | tt | 2 | 120 | 237 |
| pailine | staircase | tt | 1 | 98 | 98 |
| pailine | startup | ff_hot | 1 | 38 | 38 |
| pailine | startup | ss_cold | 1 | 33 | 33 |
| retimer | retimer_window | ff_hot | 2 | 68 | 135 |
| retimer | retimer_window | ss_cold | 2 | 87 | 167 |
| retimer | retimer_window | tt | 2 | 71 | 142 |
| all | | | 102 | | 2226 |

All of pailine's runs took 1,668 s, against 20,422 s in the CI run of 9d03ecd on Magic's netlist (while
`make eye` shared two cores), and the retimer's window bench 444 s, against 969 s on Magic's netlist in
the CI run of 0a37668 and 307 s with the clock buffer from its schematic in the CI run of ebae3b6. The
longest single run is pam4 at ff_hot (151 s). The design notes ("Merged extractions", "Transient
tolerance" and "CI run time on merged netlists") give the runs behind these changes.
