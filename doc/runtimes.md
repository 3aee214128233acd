# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
close to its CPU time while no core is shared. The table comes from the CI run of 2026-12-21 on an 8-core
machine that ran nothing else (`bash .ci/run` on a clean clone of commit 881fb2d with an empty HOME,
output_core merged and extracted in all three cells, the other blocks of pailine from their schematics,
the four block configurations on their merged netlists), through `tools/runtimes.py`, which CI prints at
the end of every run. The model bench's time is its ngspice run. The logic bench, the reset test and
the flow print no ngspice time, and neither does output_core's own bench (core_ratio), so none of them
has a row.

The whole CI run took 10.2 minutes. `make check` ran the tests (240 passed in 4.9 minutes) beside the
sign-off, in which pailine ran with 6 ngspice jobs and the four block configurations one after another
with 2. pailine took its rows in 431 s and its three planted faults in 127 s, so it set the wall time.
The retimer's configuration took 5.8 minutes, of which 4.3 were its window bench, now clocked by the
drawn clock buffer, and the other three configurations under 1.5 minutes each. Against the CI run of
ebae3b6 (7.9 minutes, 1,721 s of ngspice time) the runs took 2,331 s. The two lane common-mode benches
add 45 s, the lane_drive bench with its retimers 71 s, and pam4 ran about a quarter longer a run.

| Configuration | Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|---|
| clock_buffer | clock_drive | ff_hot | 3 | 3 | 10 |
| clock_buffer | clock_drive | ss_cold | 3 | 3 | 10 |
| clock_buffer | clock_drive | tt | 3 | 5 | 12 |
| lane_drivers | lane_drive | ff_hot | 3 | 9 | 25 |
| lane_drivers | lane_drive | ss_cold | 3 | 8 | 22 |
| lane_drivers | lane_drive | tt | 3 | 9 | 24 |
| pailine | clock_retimer | ff_hot | 2 | 7 | 13 |
| pailine | clock_retimer | ss_cold | 2 | 7 | 13 |
| pailine | clock_retimer | tt | 2 | 7 | 13 |
| pailine | fullscale | ff_hot | 2 | 52 | 95 |
| pailine | fullscale | ss_cold | 2 | 45 | 85 |
| pailine | fullscale | tt | 3 | 50 | 127 |
| pailine | lane_cm_high | ff_hot | 2 | 6 | 12 |
| pailine | lane_cm_high | ss_cold | 2 | 6 | 11 |
| pailine | lane_cm_low | ff_hot | 2 | 6 | 11 |
| pailine | lane_cm_low | ss_cold | 2 | 6 | 11 |
| pailine | linearity | ff_hot | 10 | 7 | 60 |
| pailine | linearity | ss_cold | 10 | 11 | 73 |
| pailine | linearity | tt | 10 | 9 | 69 |
| pailine | model | ff_hot | 4 | 7 | 25 |
| pailine | model | ss_cold | 4 | 10 | 33 |
| pailine | model | tt | 4 | 8 | 28 |
| pailine | outport | ff_hot | 2 | 27 | 51 |
| pailine | outport | ss_cold | 2 | 13 | 25 |
| pailine | outport | tt | 2 | 21 | 36 |
| pailine | pam4 | ff_hot | 2 | 170 | 295 |
| pailine | pam4 | ss_cold | 2 | 116 | 230 |
| pailine | pam4 | tt | 2 | 133 | 254 |
| pailine | staircase | tt | 1 | 108 | 108 |
| pailine | startup | ff_hot | 1 | 42 | 42 |
| pailine | startup | ss_cold | 1 | 38 | 38 |
| retimer | retimer_window | ff_hot | 2 | 65 | 129 |
| retimer | retimer_window | ss_cold | 2 | 102 | 189 |
| retimer | retimer_window | tt | 2 | 78 | 152 |
| all | | | 102 | | 2331 |

All of pailine's runs took 1,758 s, against 20,422 s in the CI run of 9d03ecd on Magic's netlist (while
`make eye` shared two cores), and the retimer's window bench 470 s, against 969 s on Magic's netlist in
the CI run of 0a37668 and 307 s with the clock buffer from its schematic in the CI run of ebae3b6. The
longest single run is pam4 at ff_hot (170 s). The design notes ("Merged extractions", "Transient
tolerance" and "CI run time on merged netlists") give the runs behind these changes.
