# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
close to its CPU time while no core is shared. The table comes from the CI run of 2026-12-21 on an 8-core
machine that ran nothing else (`bash .ci/run` on a clean clone of commit ebae3b6 with an empty HOME,
output_core merged and extracted in all three cells, the other blocks of pailine from their schematics,
the four block configurations on their merged netlists), through `tools/runtimes.py`, which CI prints at
the end of every run. The model bench's time is its ngspice run. The logic bench, the reset test and
the flow print no ngspice time. The lane drivers' and output_core's own benches print none either, and
are listed under the table.

The whole CI run took 7.9 minutes, and a second one on commit c3859b6, with the same figures in every
configuration, 8.1 minutes. `make all` took 0.6 minutes. `make check` then ran the tests (213
passed in 4.0 minutes) beside the sign-off, in which pailine ran with 6 ngspice jobs and the four block
configurations one after another with 2. The block configurations finished 4.2 minutes after the
sign-off started (clock_buffer 0.4, lane_drivers 0.3, output_core 0.7 and the retimer 2.8 minutes), and
pailine 7.3 minutes after it, with its rows in 363 s and its three planted faults in 75 s. For the last
3 minutes only pailine ran, on up to 6 cores.

| Configuration | Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|---|
| clock_buffer | clock_drive | ff_hot | 3 | 4 | 9 |
| clock_buffer | clock_drive | ss_cold | 3 | 3 | 8 |
| clock_buffer | clock_drive | tt | 3 | 3 | 9 |
| pailine | clock_retimer | ff_hot | 2 | 8 | 14 |
| pailine | clock_retimer | ss_cold | 2 | 8 | 12 |
| pailine | clock_retimer | tt | 2 | 5 | 10 |
| pailine | fullscale | ff_hot | 2 | 39 | 73 |
| pailine | fullscale | ss_cold | 2 | 31 | 59 |
| pailine | fullscale | tt | 3 | 39 | 102 |
| pailine | linearity | ff_hot | 10 | 6 | 58 |
| pailine | linearity | ss_cold | 10 | 8 | 67 |
| pailine | linearity | tt | 10 | 8 | 61 |
| pailine | model | ff_hot | 4 | 6 | 21 |
| pailine | model | ss_cold | 4 | 8 | 26 |
| pailine | model | tt | 4 | 6 | 23 |
| pailine | outport | ff_hot | 2 | 17 | 31 |
| pailine | outport | ss_cold | 2 | 9 | 18 |
| pailine | outport | tt | 2 | 14 | 24 |
| pailine | pam4 | ff_hot | 2 | 131 | 241 |
| pailine | pam4 | ss_cold | 2 | 91 | 181 |
| pailine | pam4 | tt | 2 | 108 | 211 |
| pailine | staircase | tt | 1 | 94 | 94 |
| pailine | startup | ff_hot | 1 | 32 | 32 |
| pailine | startup | ss_cold | 1 | 30 | 30 |
| retimer | retimer_window | ff_hot | 2 | 51 | 99 |
| retimer | retimer_window | ss_cold | 2 | 51 | 98 |
| retimer | retimer_window | tt | 2 | 58 | 110 |
| all | | | 85 | | 1721 |

All of pailine's runs took 1,388 s, against 20,422 s in the CI run of 9d03ecd on Magic's netlist (while
`make eye` shared two cores), and the retimer's window bench 307 s, against 969 s on Magic's netlist in
the CI run of 0a37668. The longest single run is pam4 at ff_hot (131 s). The design notes ("Merged
extractions", "Transient tolerance" and "CI run time on merged netlists") give the runs behind these
changes.
