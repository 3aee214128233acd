# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
its CPU time while no core is shared. The table comes from the CI run of 2026-12-20 on an 8-core machine
(`bash .ci/run` on a clean clone, schematic netlists), through `tools/runtimes.py`, which CI prints at
the end of every run. Runs whose operating point failed stop early, which is why the mismatch runs of
fullscale, pam4 and clock_retimer take well under a minute. The whole CI run took 22.1 minutes.

| Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|
| clock_retimer | ff_hot | 2 | 4 | 7 |
| clock_retimer | ss_cold | 2 | 12 | 24 |
| clock_retimer | tt | 2 | 4 | 7 |
| fullscale | ff_hot | 2 | 33 | 61 |
| fullscale | ss_cold | 2 | 40 | 68 |
| fullscale | tt | 3 | 80 | 158 |
| linearity | ff_hot | 9 | 383 | 2151 |
| linearity | ss_cold | 10 | 797 | 5675 |
| linearity | tt | 10 | 44 | 374 |
| outport | ff_hot | 2 | 37 | 67 |
| outport | ss_cold | 2 | 20 | 35 |
| outport | tt | 2 | 41 | 61 |
| pam4 | ff_hot | 2 | 30 | 57 |
| pam4 | ss_cold | 2 | 39 | 69 |
| pam4 | tt | 2 | 44 | 78 |
| staircase | tt | 1 | 173 | 173 |
| startup | ff_hot | 1 | 56 | 56 |
| startup | ss_cold | 1 | 47 | 47 |
| all | | 57 | | 9167 |

Runs with no recorded time: linearity/ff_hot_sample_10.

The linearity sweep at ss_cold dominates: many quarter-code points fall back to gmin stepping there, so a
sample takes up to 13 minutes. The longest transient run is the staircase at tt (about 3 minutes). The plan
expected 1 to 3 minutes of CPU per ns of whole-circuit transient; the nominal runs here take about 0.6 to
0.9 minutes per ns (fullscale 1.7 ns in 80 s, staircase and pam4 4.7 ns in 3 to 4.5 minutes).
