# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
its CPU time while no core is shared. The table comes from the last CI run of 2026-12-20 on an 8-core machine
(`bash .ci/run` on a clean clone, schematic netlists), through `tools/runtimes.py`, which CI prints at
the end of every run. Runs whose operating point failed stop early, which is why the mismatch runs of
fullscale, pam4 and clock_retimer take well under a minute. The whole CI run took 17.5 minutes (an earlier run of the same benches took 22.1 minutes).

| Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|
| clock_retimer | ff_hot | 2 | 3 | 5 |
| clock_retimer | ss_cold | 2 | 9 | 17 |
| clock_retimer | tt | 2 | 3 | 6 |
| fullscale | ff_hot | 2 | 34 | 64 |
| fullscale | ss_cold | 2 | 44 | 76 |
| fullscale | tt | 3 | 67 | 159 |
| linearity | ff_hot | 9 | 251 | 1448 |
| linearity | ss_cold | 10 | 586 | 4158 |
| linearity | tt | 10 | 41 | 349 |
| outport | ff_hot | 2 | 27 | 48 |
| outport | ss_cold | 2 | 13 | 25 |
| outport | tt | 2 | 28 | 45 |
| pam4 | ff_hot | 2 | 24 | 46 |
| pam4 | ss_cold | 2 | 33 | 56 |
| pam4 | tt | 2 | 37 | 61 |
| staircase | tt | 1 | 200 | 200 |
| startup | ff_hot | 1 | 47 | 47 |
| startup | ss_cold | 1 | 39 | 39 |
| all | | 57 | | 6850 |

Runs with no recorded time: linearity/ff_hot_sample_10.

The linearity sweep at ss_cold dominates: many quarter-code points fall back to gmin stepping there, so a
sample takes up to 10 minutes. The longest transient run in CI is the staircase at tt (about 3.5 minutes). The plan
expected 1 to 3 minutes of CPU per ns of whole-circuit transient; the nominal runs here take about 0.6 to
0.9 minutes per ns (fullscale 1.7 ns in 80 s, staircase and pam4 4.7 ns in 3 to 4.5 minutes).
