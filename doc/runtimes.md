# Run times

Each ngspice run is single-threaded, so its elapsed time, printed by `rusage` at the end of every deck, is
close to its CPU time while no core is shared. The table comes from the CI run of 2026-12-21 on an 8-core
machine (`bash .ci/run` on a clean clone of commit a00fc0d, extracted output_core in all three cells),
through `tools/runtimes.py`, which CI prints at the end of every run. The model bench's time is its
ngspice run. The logic bench, the reset test and the flow print no ngspice time and are not in the
table. The flow took about 4.5 minutes of it on 2 cores.

The whole CI run took 53.2 minutes. The tests took 142 s, output_core's configuration about 110 s (the
sum of its checks' times), the pailine configuration's rows 2,043 s and its three planted faults 889 s,
which signoff runs after every other check. The crossed-lanes fault reruns the model bench at
every corner and sample (9 runs), and the dead-lane fault reruns the staircase (502 s). That is over the
30 minutes that CI aims at, and signoff/pending keeps it open.

| Bench | Corner | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|---|
| clock_retimer | ff_hot | 2 | 8 | 16 |
| clock_retimer | ss_cold | 2 | 7 | 13 |
| clock_retimer | tt | 2 | 7 | 12 |
| fullscale | ff_hot | 2 | 163 | 312 |
| fullscale | ss_cold | 2 | 143 | 282 |
| fullscale | tt | 3 | 203 | 495 |
| linearity | ff_hot | 10 | 400 | 2503 |
| linearity | ss_cold | 10 | 578 | 3221 |
| linearity | tt | 10 | 235 | 450 |
| model | ff_hot | 4 | 327 | 1055 |
| model | ss_cold | 4 | 519 | 1306 |
| model | tt | 4 | 38 | 138 |
| outport | ff_hot | 2 | 182 | 330 |
| outport | ss_cold | 2 | 98 | 172 |
| outport | tt | 2 | 214 | 274 |
| pam4 | ff_hot | 2 | 615 | 1212 |
| pam4 | ss_cold | 2 | 561 | 1098 |
| pam4 | tt | 2 | 634 | 1256 |
| staircase | tt | 1 | 502 | 502 |
| startup | ff_hot | 1 | 229 | 229 |
| startup | ss_cold | 1 | 209 | 209 |
| all | | 70 | | 15087 |

The linearity and model benches at 0 C and 85 C take the largest share (8,085 s), because their static
transfer there is a held-code transient staircase of 3 to 10 minutes a sample (design notes, "Linearity
at 0 C and 85 C", "Static sweep at 0 C and 85 C, further attempts" and "Shorter staircase at 0 C and
85 C"). At 27 C the DC sweep takes under a minute a sample, except tt sample 6 of linearity (235 s),
where some sweep points fell back to gmin stepping. Magic's extraction of output_core has one instance a
drawn device, which makes a whole-circuit transient about 2.8 times as long as on the schematic. The
longest transient in CI is pam4 at 9 to 11 minutes a sample.
