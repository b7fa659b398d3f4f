# CI time

## Budget by bench

CI must fit in 160 CPU minutes (user plus system of `time bash .ci/run`) on eight cores, so that a two-core machine still finishes inside 120 minutes. `signoff run` runs every bench at every corner it names, and each planted fault reruns the bench of its row at every corner. The table gives each bench's CPU minutes a corner, from `signoff sim` runs of that bench alone on this machine (schematic), and what it adds up to in CI.

| Bench | CPU minutes a corner | Runs in CI | CI minutes | Run |
|---|---|---|---|---|
| loop | 36.8 at tt (24.7 transistor run, about 5 flow power run), 29.5 at ss (23.9), 49.7 at ff (40.7, of which about 16 the operating point) | tt, ss, ff | 116 | step runs in the loop-run notes |
| model | 7.1 at ss | tt, ss, ff, and again for the MSB-leg fault | about 43 | model bench at ss, commit 72c2c65 model code |
| harm | 3.6 at tt, 3.7 at ss, 5.2 at ff | tt, ss, ff | about 13 | runs tt-after, ss-after and ff-after (section "Bench CPU time") |
| mismatch | 22.7 for 30 samples | tt | 22.7 | run mm-20-l12 |
| segment | 5.5 to 6.1, both temperatures | tt, ss, ff, and again for the MSB-leg fault | about 35 | crossing runs; run seg-ss-l12 |
| codestep | 6.3 to 6.4 | tt, ss, ff | about 19 | crossing runs |
| wordgap | 4.0 to 5.1 | tt, ss, ff | about 13 | crossing runs |
| path | 3.0 to 3.3 | tt, ss, ff | about 10 | crossing runs |
| iref | 0.6 to 0.9 | tt, ss, ff, and again for the reference fault | about 4 | crossing runs |
| flow | about 5 | once | about 5 | |
| logic and the walk fault | under 1 | twice | about 1 | |
| unit tests, segment configuration | about 2 | once | about 2 | |
| sum | | | about 284 | |

The sign-off run of CI on a clean clone at commit 06537f8 took 298.1 CPU minutes (295.4 user, 2.7 system) and 63.0 minutes of wall time on eight cores. Its loop benches took 24.1, 22.3 and 29.7 CPU minutes for their transistor runs, since the ff operating point there needed no source stepping. The budget is missed by about a factor of two. The loop's three step runs take about 40% of it, and the ff operating point took up to 16 minutes in a run of the bench alone. The two fault reruns of whole benches (model and segment for the MSB leg) take another 14%. What would bring CI inside 160 minutes, none of it done yet: an operating point at ff that converges without source stepping, a fault aimed at a bench that reads only the fine table, and a loop deck that costs less a simulated nanosecond (about 3.4 s at tt and 5 s at ff, of which about 70% is device evaluation).

## Bench CPU time

CPU time is user plus system time of `signoff sim signoff/macrostrobe.toml BENCH --corner C -j 1`, taken with `/usr/bin/time` on the shared eight-core machine while other simulations ran, so a single figure carries about 15% of load noise. "Before" is the bench at the start of the cut and "after" the committed one. Every figure is from the schematic.

| Bench | Corner | CPU minutes before | CPU minutes after | Runs |
|---|---|---|---|---|
| harm | tt | 7.29 | 3.58 | tt-before, tt-after |
| harm | ss | 7.09 | 3.72 | ss-before, ss-after |
| harm | ff | 10.65 | 5.24 | ff-before, ff-after |
| model | tt | 6.28 | 3.41 | model-tt-before, model-tt-after |
| model | ss | 6.18 | 3.25 | model-ss-before, model-ss-after |
| loop, measuring part | tt | 6.14 (wall) | 3.59 (wall) | loop-tt-before, loop-tt-after |

### Harm bench

The probes now run on KLU, while the reference's trim search and the eight full runs stay on the default solver. Only the six vectors that the bench reads are saved, and the supply is taken from the bias include instead of an operating point of its own. Every probe runs at a 50% input, so its edge times depend only on its code. Each code is simulated once, to the reference drive's third rise plus the largest target still to come plus 50 ps (rather than 1 ns past its own target), and its third rising edges are kept for every later search. The full run of tap 0, fine 0 serves as that code's probe. A search starts from the bracket that the kept probes already give and guesses the boundary from the kept delays, with straight lines between taps and the fine stage's own delay taken from any tap, extrapolated on a log scale towards the top codes. Each guess is followed by its neighbour on the far side, and after four guesses, or after a probe too late to show its edge, the search halves. Because the probe delay rises with tap and fine code, the search lands on the code that halving from the whole range gives. The bench now takes 13 probes at tt, 16 at ss and 15 at ff, against 37 before. The targets, duty cases, grids, full runs and edges read are unchanged.

Every printed figure, the trim codes and `ib_ua` included, is the same as before at tt, ss and ff, and every run lands on the same code. The one change in the output is that a probe too late to show its third edge within the shorter run now fails its `proberise` measure (listed in `may_fail`), so signoff shows `proberise` as none where it showed a range.

Two steps on the way were dropped. With everything on KLU (runs tt-a1, ss-a1 and ff-a1, 2.72, 4.33 and 4.11 CPU minutes) the ff figures were unchanged, but at tt the masters of runs 2 to 6 moved by up to 0.17 ps (`harm_master_duty_ps` 1255.88 to 1255.72 ps), and at ss `ib_ua` moved from 9.79369 to 9.79367 µA with the trim codes unchanged. With the trim search back on the default solver (run ss-a2, 3.48 CPU minutes) the ss masters of runs 1 and 4 to 6 still moved by 0.37 to 0.63 ps (`harm_master_slow_fall_ps` 1126.79 to 1127.42 ps, `harm_master_slow_ps` 1113.51 to 1114.09 ps), over the 0.5 ps that a cut may move a figure. An operating point of the bench's netlist at tap 0, fine 41 at ss on both solvers (a probe deck outside the project, plain ngspice) showed why. The reference's outputs sat 0.18 mV lower on KLU than on the default solver and the fine stage's tail 0.4 mV higher, both within the solver's tolerance, and the bias then settles slowly through the full run. So the full runs went back to the default solver. The first search with every analysis on the default solver (run tt-a1sparse, 4.10 CPU minutes) gave every tt figure exactly as before, which places the moves on the solver and not on the search.

The probes still run on KLU, so a probe delay can differ from the default solver's by a few tenths of a picosecond, and a code within that distance of its target could be read on the other side. The closest seen is run 7 at ss, where fine code 4 of tap 1 came out 650.0 ps against a 650 ps target and read early on both solvers.

At ff the bench is still 0.24 CPU minutes over the 5 minutes it was meant to take. There 22 of the 23 transients need dynamic gmin stepping for their operating point at -40 °C, and the full runs, on the default solver, simulate 50 ns of the bench's 109 ns. Neither has been changed, because a different path to the operating point can land it elsewhere within the tolerance, which is what moved the ss masters on KLU.

### Model bench and the loop bench's measuring part

The loop bench's measuring part is everything it runs before the transistor deck. Its runs were stopped once `loop_op.sp` appeared, so its figures are the wall time from `command.log.cmd` to `loop_op.sp`, with no other run of the same designer's going. The model and loop runs named "before" are at commit 545d49c and those named "after" at commit f3929a1.

Both benches miss the share that CI leaves them: the model bench comes to 3.41 and 3.25 minutes against 3, and the loop bench's measuring part to 3.59 against 3.5. In CI the model bench runs six times and the measuring part three times, so together they now save about 25 CPU minutes a run of CI.

In the model bench the segment runs now go on KLU, while the bias include's own operating point at the top of the deck stays on the default solver, so the trims and `ib_ua` are the bias deck's. A first-edge run pauses once its output has fallen and stops at the first time point past its output's rise through half the supply, where it used to run for 3 ns. The time points before the stop are those of the full run, so the delay is the same, and the 3 ns bound now only ends a run whose output never rises. The nine settling runs at tap 0 share the deck and give the first edges of their own codes, so the fine table runs 55 first-edge runs at tap 0 instead of 64, in one ngspice process instead of two. The offset search (both ends and six halvings) is one deck on KLU that branches on each run's newest bit. The bench then reads every run's whole word and fails when the deck left the search. Each offset run now ends with the first word loaded after the shift register has filled (the load at 15.8 ns at tt, against the load at 25.8 ns that ended a full 30.5 ns run). In the eight full-length runs of model-tt-before and of model-ss-before the word loaded at 15.8 ns (tt) or 15.9 ns (ss) matched the word at 25.8 or 25.9 ns at every skew, and the offset came out at 1.875 ps at both corners before and after. We also tried starting every operating point of the segment deck from `.nodeset` values of one operating point at the walk code. That saved 6.4 s of 25.8 in a deck of 19 runs, because 14 of its 19 operating points needed gmin stepping. In the whole table deck only about 25 of 75 needed it, the bench came to the same time within the load noise, and the table moved by up to 0.2 ps at tt, so the change was dropped.

KLU lands on operating points that differ from the default solver's within its tolerance, and the figures that depend on single codes moved with them. At tt the fine table moved by at most 0.040 ps (code 24) and the tap table by less than 0.001 ps. At ss every tap came out 0.21 ps longer and every code of the fine table above code 22 0.1 to 0.4 ps longer (0.37 ps at code 56). A shift that is the same at every tap most likely comes from the reference's operating point, which KLU finds at a slightly different place inside the solver's tolerance. These are inside the 0.8 ps that a tenth of the fine-step row's 8 ps allows. Trims, `ib_ua`, the offset, `fine_monotonic`, the range rates and flags, every lock tap, lock code, lock cycle count and dither count came out the same at both corners. The figures that moved are:

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| `coarse_step_ps` | 70.4287 | 70.4287 | 92.8161 | 92.8154 |
| `walk_step_max_frac` | 0.345457 | 0.345337 | 0.354812 | 0.355112 |
| `fine_step_at_lock_533_ps` | 8.25124 | 8.27791 | 2.93659 | 2.92967 |
| `room_below_lock_533_ps` | 128.369 | 128.369 | 29.8353 | 29.964 |
| `room_below_lock_533_pct` | 37.8666 | 37.8666 | 6.79423 | 6.82367 |
| `fine_step_at_lock_800_ps` | 3.43118 | 3.45112 | 6.3499 | 6.35126 |
| `room_below_lock_800_ps` | 62.8138 | 62.819 | 109.335 | 109.488 |
| `room_below_lock_800_pct` | 25.2247 | 25.2268 | 54.1874 | 54.2634 |
| `worst_fine_step_ps` | 8.59233 | 8.56566 | 8.89297 | 8.91791 |

The loop bench's measuring part has the same segment and offset decks. The walk and its settling are one deck, where the tap 0 walk points take their first edges from the settling runs (11 first-edge runs instead of 14). The lock search runs the model's window codes first, settled and in one deck, around a guess of the lock code taken from the walk points, and halves from the closest early and late codes among them (the lock-code section of the loop-run notes). At tt the guess was the lock code, so the bench ran five ngspice processes before the transistor deck (bias, offset, walk, landing point and a window deck of 11 codes), where it ran 17 before. Every figure it prints before the transistor deck came out the same (`detector_offset_ps` 1.875, lock at tap 1, code 35, step from code 40). The settled points moved by at most 0.05 ps (tap 1, code 41) and the walk points by at most 0.09 ps (tap 9, code 63), again from KLU. Its tables no longer hold codes 25 and 31 at tap 1, two halving points outside the window that the model never visits. The measuring part was not run at ss or ff, and neither bench was run at ff.
