# CI time

## Budget by bench

CI must fit in 160 CPU minutes (user plus system of `time bash .ci/run`) on eight cores, so that a two-core machine still finishes inside 120 minutes. `signoff run` runs every bench at every corner it names, and each planted fault reruns the bench of its row at every corner. The table gives each bench's CPU minutes a corner, from `signoff sim` runs of that bench alone on this machine (schematic), and what it adds up to in CI.

| Bench | CPU minutes a corner | Runs in CI | CI minutes | Run |
|---|---|---|---|---|
| loop | 36.8 at tt (24.7 transistor run, about 5 flow power run), 29.5 at ss (23.9), 49.7 at ff (40.7, of which about 16 the operating point) | tt, ss, ff | 116 | step runs in the loop-run notes |
| model | 7.1 at ss | tt, ss, ff, and again for the MSB-leg fault | about 43 | model bench at ss, commit 72c2c65 model code |
| harm | 10.2 to 12.6 at the crossings | tt, ss, ff | about 33 | crossing runs at commit 72c2c65 |
| mismatch | 13.5 for 30 samples | tt | 13.5 | run mm-20-klu |
| segment | 5.5 to 6.1, both temperatures | tt, ss, ff, and again for the MSB-leg fault | about 35 | crossing runs; run seg-ss-l12 |
| codestep | 6.3 to 6.4 | tt, ss, ff | about 19 | crossing runs |
| wordgap | 4.0 to 5.1 | tt, ss, ff | about 13 | crossing runs |
| path | 3.0 to 3.3 | tt, ss, ff | about 10 | crossing runs |
| iref | 0.6 to 0.9 | tt, ss, ff, and again for the reference fault | about 4 | crossing runs |
| flow | about 5 | once | about 5 | |
| logic and the walk fault | under 1 | twice | about 1 | |
| unit tests, segment configuration | about 2 | once | about 2 | |
| sum | | | about 295 | |

The sign-off run of CI on a clean clone at commit 06537f8 took 298.1 CPU minutes (295.4 user, 2.7 system) and 63.0 minutes of wall time on eight cores. Its loop benches took 24.1, 22.3 and 29.7 CPU minutes for their transistor runs, since the ff operating point there needed no source stepping. The budget is missed by about a factor of two. The loop's three step runs take about 40% of it, and the ff operating point took up to 16 minutes in a run of the bench alone. The two fault reruns of whole benches (model and segment for the MSB leg) take another 14%. What would bring CI inside 160 minutes, none of it done yet: an operating point at ff that converges without source stepping, a fault aimed at a bench that reads only the fine table, and a loop deck that costs less a simulated nanosecond (about 3.4 s at tt and 5 s at ff, of which about 70% is device evaluation).

## Bench CPU time

Each row is one bench at one corner, before and after its cut, from user plus system time of `signoff sim signoff/macrostrobe.toml BENCH --corner CORNER -j 1` on this machine while other simulations shared it, so a single figure carries about 15% of load noise.

| Bench | Corner | CPU minutes before | CPU minutes after | Runs |
|---|---|---|---|---|
| mismatch | tt | 17.5 | 13.5 | mm-20-l12 rerun at commit 545d49c, mm-20-klu |

The mismatch bench now runs on KLU with Newton allowed 200 iterations before gmin stepping, ends each transient once the detector's clock has risen and the slave has fallen for the second time, saves only the five vectors its measures read, and interpolates the lock search on 1/(95 − code) instead of 1/(75 − code). The samples, seeds, edges, step limit, lock rule and figures are unchanged. The 30 samples took 171 transients instead of 194, and samples 1 and 2 alone, run twice in turn on each bench, took a third less CPU time (76.1 against 50.6 s on average). Every figure of the nominal circuit and of 15 samples is the same to the printed digit. Eleven samples stopped on a neighbouring code inside the same fine step and one came to its code through gmin stepping, and they moved by up to 3.4 ps, most of which is the 20 ps step's noise (mismatch notes, under Results). The row quarter_mismatch went from 14.82 ps (mean 0.45, sigma 4.79) to 14.65 ps (mean 0.15, sigma 4.83), the rising error from 3.54 ± 3.74 to 3.46 ± 3.80 ps and the falling error from 15.38 ± 3.16 to 15.28 ± 3.15 ps (mean ± sigma). In CI the same samples took about 26 CPU minutes before, so the 12 aimed at there are not shown to be reached.
