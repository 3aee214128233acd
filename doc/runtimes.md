# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
close to its CPU time while no core is shared. The table comes from the CI run of 2026-12-21 on an 8-core
machine (`bash .ci/run` on a clean clone of commit 9d03ecd, extracted output_core in all three cells, the
other blocks from their schematics), through `tools/runtimes.py`, which CI prints at the end of every run.
For the first 50 minutes of that run `make eye` shared two of the cores, so the times are longer than on
a quiet machine. The model bench's time is its ngspice run. The logic bench, the reset test, the flow and
the block configurations print no ngspice time of pailine and are not in the table.

The whole CI run took 85.0 minutes. The tests took 5.4 minutes, the pailine configuration's rows 2,852 s
of wall time and its three planted faults 918 s, which signoff runs after every other check (the stuck
lane reruns the staircase, 14 minutes alone, and the crossed lanes rerun the model at 9 corners and
samples). The retimer's configuration took 10 minutes and failed in that run, because its ss_cold runs
started from the clock buffer's former .nodeset guesses and did not finish in 10 minutes (design notes,
"Retimer window at ss_cold"). That is far over the 30 minutes that CI aims at, and signoff/pending keeps
it open.

| Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|
| clock_retimer | ff_hot | 2 | 18 | 35 |
| clock_retimer | ss_cold | 2 | 19 | 38 |
| clock_retimer | tt | 2 | 17 | 34 |
| fullscale | ff_hot | 2 | 448 | 873 |
| fullscale | ss_cold | 2 | 478 | 905 |
| fullscale | tt | 3 | 564 | 1436 |
| linearity | ff_hot | 10 | 200 | 1165 |
| linearity | ss_cold | 10 | 311 | 1767 |
| linearity | tt | 10 | 235 | 1263 |
| model | ff_hot | 4 | 126 | 392 |
| model | ss_cold | 4 | 271 | 586 |
| model | tt | 4 | 107 | 375 |
| outport | ff_hot | 2 | 271 | 522 |
| outport | ss_cold | 2 | 241 | 368 |
| outport | tt | 2 | 445 | 584 |
| pam4 | ff_hot | 2 | 1319 | 2622 |
| pam4 | ss_cold | 2 | 1384 | 2619 |
| pam4 | tt | 2 | 1319 | 2632 |
| staircase | tt | 1 | 1347 | 1347 |
| startup | ff_hot | 1 | 444 | 444 |
| startup | ss_cold | 1 | 415 | 415 |
| all | | 70 | | 20422 |

The static decks now run one DC sweep at every corner (linearity 4,195 s for 30 samples, model 1,353 s
for 12, against 6,174 s and 2,499 s with the staircase at 0 C and 85 C in the CI run of a00fc0d). The
whole-circuit transients grew instead: pam4 takes 22 to 23 minutes a sample (10 to 11 before), fullscale
7 to 9 and the staircase 22, partly from the shared cores and partly from the longer lane-driver shaping.
With start-up they hold 13,293 of the 20,422 CPU seconds.
