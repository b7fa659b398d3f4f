# CI time

## Budget by bench

CI must fit in 160 CPU minutes (user plus system of `time bash .ci/run`) on eight cores, so that a two-core machine still finishes inside 120 minutes. `signoff run` runs every bench at every corner it names, and each planted fault reruns the bench of its row at every corner. The table gives each bench's CPU minutes a corner, from `signoff sim` runs of that bench alone on this machine (schematic), and what it adds up to in CI.

| Bench | CPU minutes a corner | Runs in CI | CI minutes | Run |
|---|---|---|---|---|
| loop | 36.8 at tt (24.7 transistor run, about 5 flow power run), 29.5 at ss (23.9), 49.7 at ff (40.7, of which about 16 the operating point) | tt, ss, ff | 116 | step runs in the loop-run notes |
| model | 7.1 at ss | tt, ss, ff, and again for the MSB-leg fault | about 43 | model bench at ss, commit 72c2c65 model code |
| harm | 10.2 to 12.6 at the crossings | tt, ss, ff | about 33 | crossing runs at commit 72c2c65 |
| mismatch | 22.7 for 30 samples | tt | 22.7 | run mm-20-l12 |
| segment | 5.5 to 6.1, both temperatures | tt, ss, ff, and again for the MSB-leg fault | about 35 | crossing runs; run seg-ss-l12 |
| codestep | 6.3 to 6.4 | tt, ss, ff | about 19 | crossing runs |
| wordgap | 4.0 to 5.1 | tt, ss, ff | about 13 | crossing runs |
| path | 3.0 to 3.3 | tt, ss, ff | about 10 | crossing runs |
| iref | 0.6 to 0.9 | tt, ss, ff, and again for the reference fault | about 4 | crossing runs |
| flow | about 5 | once | about 5 | |
| logic and the walk fault | under 1 | twice | about 1 | |
| unit tests, segment configuration | about 2 | once | about 2 | |
| sum | | | about 304 | |

The sign-off run of CI on a clean clone at commit 06537f8 took 298.1 CPU minutes (295.4 user, 2.7 system) and 63.0 minutes of wall time on eight cores. Its loop benches took 24.1, 22.3 and 29.7 CPU minutes for their transistor runs, since the ff operating point there needed no source stepping. The budget is missed by about a factor of two. The loop's three step runs take about 40% of it, and the ff operating point took up to 16 minutes in a run of the bench alone. The two fault reruns of whole benches (model and segment for the MSB leg) take another 14%. What would bring CI inside 160 minutes, none of it done yet: an operating point at ff that converges without source stepping, a fault aimed at a bench that reads only the fine table, and a loop deck that costs less a simulated nanosecond (about 3.4 s at tt and 5 s at ff, of which about 70% is device evaluation).
