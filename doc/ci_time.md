# CI time

## Budget by bench

CI must fit in 160 CPU minutes (user plus system of `time bash .ci/run`) on eight cores, so that a two-core machine still finishes inside 120 minutes. `signoff run` runs every bench at every corner it names, and each planted fault reruns the bench of its row at every corner.

The sign-off run of CI on a clean clone at commit a8ac03a, the same benches as the run below with `fine_step_at_lock` listed in `signoff/pending`, took 231.1 CPU minutes (229.2 user, 1.9 system) and 55.7 minutes of wall time on eight cores, with nothing else on the machine after its first five minutes. It ended at SIGNOFF OPEN for the loop's configuration and SIGNOFF PASS for the segment's, with the same figures as the run below. The loop's transistor runs took 20.4, 22.1 and 30.9 CPU minutes at tt, ss and ff, and the loop's configuration spent 45.0 minutes of wall in its benches and 8.1 in its faults. The run at commit a4284ad, with the drawn drive and load capacitors and the fine stage and cell 0 resized for the drawn wiring, took 245.1 CPU minutes (243.0 user, 2.1 system) and 58.1 minutes of wall time on eight cores. Two single-thread simulations outside CI shared the machine for its first 25 minutes, so its wall time is longer than an idle machine gives. The loop's transistor runs took 21.5, 23.7 and 32.4 CPU minutes at tt, ss and ff, 6 more at ff than at 677e029, and the loop's configuration spent 48.7 minutes of wall in its benches and 6.9 in its faults. The sign-off run of CI on a clean clone at commit 677e029 took 227.3 CPU minutes (225.2 user, 2.2 system) and 49.2 minutes of wall time on eight cores. The run at commit 20c4914, before the cuts of the next section, took 233.4 CPU minutes (231.0 user, 2.4 system) and 49.8 minutes, and the run at commit 8feac3d 212.5 CPU minutes. A third run at commit ab3bcad, whose benches are those of 677e029 (only notes and the pending list changed), took 211.4 CPU minutes (209.2 user, 2.2 system) and 45.8 minutes of wall time, with the same verdicts and figures. The budget is missed by 51 to 67 minutes. The runs ended at SIGNOFF OPEN for the loop's configuration and SIGNOFF PASS for the segment's, with every figure of 677e029 equal to that of 20c4914 except the segment and carry figures that the next section lists. The table gives each bench's share, as the wall time of each of its simulations (first to last file of its run folder), summed; eight simulations shared eight cores, so each one's wall time is close to its CPU time.

| Bench | Runs in CI | CI minutes at 677e029 | at 20c4914 | at 7693f95 |
|---|---|---|---|---|
| loop | tt, ss, ff | 88.6 (tt 26.3, ss 26.5, ff 35.8) | 89.0 (tt 30.3, ss 25.4, ff 33.4) | 88.2 |
| harm | tt, ss, ff | 19.1 | 21.7 | 12.9 |
| mismatch | 30 samples at tt | 18.7 | 18.4 | 15.2 |
| codestep | tt, ss, ff | 18.3 | 17.6 | 14.7 |
| model | tt, ss, ff | 17.5 | 16.0 | 13.8 |
| wordgap | tt, ss, ff | 13.6 | 11.2 | 9.5 |
| segment | three corners at both temperature ends | 12.9 | 13.0 | 12.1 |
| path | three corners at both rates | 6.5 | 9.0 | 8.3 |
| flow | once, on two cores | 6.2 | 5.9 | 5.1 |
| iref | tt, ss, ff | 2.2 | 1.9 | |
| carry | tt, ss, ff | 2.0 | 2.6 | |
| logic | once | 0.2 | 0.2 | |
| faults | model, carry and iref benches at three corners, logic bench once | 8.6 of wall (model 4.4 of it) | 10.7 of wall | |

At 677e029 the loop bench at tt took 5.1 minutes before the transistor deck (bias, detector offset, walk, lock search), 1.1 for the operating point, 20.0 for the transient and 4 s for the logic's power, and its transistor CPU (`loop_cpu_min`) came to 21.0, 21.8 and 29.3 minutes at tt, ss and ff. The transient at tt took 28,972 time points and 127,446 Newton iterations (4.4 a point) for 266 ns in the run at 20c4914, on 15,579 equations, with 71% of its time in device evaluation. At ff the operating point alone took 6.1 minutes.

Two runs of one CI on this machine differ by about 15% (section "Earlier rounds"), and the run at 677e029 shows it again: the word-gap bench did not change between the two runs and took 13.6 minutes against 11.2, and the model bench 17.5 against 16.0. Part of it is the sharing itself. One deck (the carry bench at tt, plain ngspice with the sign-off run's deck and cells) took 37.3 CPU seconds alone and 42.6 to 45.0 seconds, 43.7 on average, as one of eight copies run side by side, 17% more.

## Runs on a slower machine

Two later sign-off runs of CI on a clean clone, with an empty HOME and nothing else on the machine, took much longer than the runs above: 301.3 CPU minutes (298.6 user, 2.7 system) and 67.3 minutes of wall at commit 33d891f, and 399.0 CPU minutes (396.1 user, 3.0 system) and 84.3 minutes of wall at commit fb6dd6e. Their benches differ from a8ac03a's only in the dummy segment input and in the iref bench's start-up run, which adds about half a CPU minute a corner. The loop's transistor runs took 22.3, 26.4 and 39.3 CPU minutes at tt, ss and ff at 33d891f and 32.3, 34.7 and 48.3 at fb6dd6e, and the loop at ff alone held 58.2 minutes of wall in the second run. A third run at commit fd1f37f, whose benches are those of fb6dd6e, took 331.3 CPU minutes (328.7 user, 2.6 system) and 63.7 minutes of wall with the same figures, its loop runs 28.0, 29.4 and 38.9 CPU minutes at tt, ss and ff.

The machine itself is slower and noisier than before. The loop bench at tt with the cells of a8ac03a, run as one of three side by side, took 29.6 CPU minutes for its transistor run against 20.4 in CI at a8ac03a. The carry deck at tt, run four at a time with four forms of the dummy input, took 24.9 to 33.1 s of transient analysis for the same 6468 time points and 17,413 to 17,541 Newton iterations (ngspice's `rusage` on copies of the run folders). The sums of each bench's run times at fb6dd6e, in minutes, were: loop 142.4, harm 40.2, mismatch 39.4, codestep 36.0, segment 34.5, model 25.6, wordgap 21.1, path 15.5, flow 7.6, iref 4.0 and carry 3.9.

## Third round of cuts

Three cuts went in at commit 677e029. Each was measured bench by bench before the run of CI above.

**The reference's trim search with the bench dead.** The search in the bias include solves about 35 operating points, sixteen of them at -40 °C. An operating point at -40 °C of the path bench's circuit at tt took 1270 Newton iterations (2.0 s) in dynamic gmin stepping, against 37 at 125 °C and 63 at 25 °C, and it took as many from a solution at -40 °C as from the nodesets, so the cost lies in the circuit at -40 °C and not in the guess. The reference now has a supply of its own in the include, and a bench lists its other supplies in `bias_quiet`; they stay at 0 V through the search and come back before the include's last operating point, at the corner's temperature, which gives `ib_ua`. Each operating point then solves the reference and the fine-stage diodes on its outputs, with the rest of the bench dead: 413 iterations (0.6 s) for the same point, and the same ib1 to seven digits, since nothing but a mirror gate shares a diode's node. The search alone in the path bench at tt (plain ngspice, another simulation beside it) took 47.4 CPU seconds before and 22.7 after. Whole decks of the sign-off run, before and after, run side by side as eight processes (plain ngspice without the sign-off run's ngspice settings, so with the kit's model checks), took these CPU seconds:

| Deck at tt | Before | After |
|---|---|---|
| harm | 291.1 | 251.3 |
| codestep | 295.8 | 282.0 |
| carry | 45.3 | 37.3 |
| segment, -40 °C | 122.6 | 118.4 |

The trim codes and `ib_ua` came out the same in every bench (`signoff sim` of the path, segment, carry, harm and codestep benches at tt, runs path-tt-quiet, segment-tt-quiet, carry-tt-quiet, harm-tt-quiet and codestep-tt-quiet, schematic). The path, harm and codestep figures are the same to the printed digit. The segment and carry figures moved by up to 0.03 ps, where the transients start from operating points that the solver reaches from another place: at tt and 125 °C `edge_skew_ps` went from 7.182 to 7.159 ps, `fine_range_ps` from 338.145 to 338.19 ps and `fine_step_max_ps` from 27.673 to 27.695 ps; at -40 °C `edge_skew_ps` from 7.5468 to 7.545 ps and `fine_span_steps` from 5.8073 to 5.8075; and `carry_dnl_lsb` from -0.05139 to -0.05145 LSB. The minimum and maximum delays and the power did not move. In the CI run at 677e029 `edge_skew` came out 11.136 ps at ss and -40 °C against 11.1357 before.

**The model bench ends at a fine table that does not rise.** The logic's fine search halves on a table that rises with the code, so a model of the loop on any other table says nothing. The bench now prints `fine_monotonic` = 0 and stops before the detector offset and the model's cases, and every row on its later figures fails for want of them. Only the MSB-leg fault meets such a table. Its model bench at tt (`signoff sim` on a copy of the project with the fault's patch, run model-tt-msbfault) took 190.4 CPU seconds and printed `fine_monotonic` = 0, against 271 s of wall time for the same run in CI at 20c4914. In CI at 677e029 the fault's three model runs took 197, 244 and 315 s.

**The loop's logic power on the flow bench's layout.** The flow bench and the loop bench's power run routed the same netlist twice in every run of CI, 5.1 minutes of wall at tt and about 6.5 CPU minutes on two cores. The flow is deterministic: in the run of CI at 20c4914 both routes gave the same database at every stage after synthesis (the sha1 column of the flow's own log). `flow/run_flow.py` now leaves a digest of the layout's inputs (RTL, constraints, the flow's configuration, the conversion, the flow's and kit's folders and the tools' versions) in the flow bench's folder, and the power run copies the bench's routed layout when the digest is the same, reading the digest again after the copy, and routes on its own otherwise. On the tt dump of the CI run at 20c4914 the power run then took 2.65 s and gave 1.3300 mW, as its own route had. In CI at 677e029 the loop's power run took the bench's layout and gave `power_mw` = 10.4005 mW, as at 20c4914.

Together the three cuts come to about 15 CPU minutes by the bench runs above (about 7 in the trim search over the deck benches, 4 in the fault's model runs and 5 in the loop's power run at tt), which the noise between the two runs of CI mostly hid: 227.3 against 233.4.

## What the budget still needs

The budget is missed by 51 to 67 minutes, and the cuts made so far, of a bench's own deck, cannot bring it: three rounds have cut 298.1 to about 210 to 235, depending on the run. The loop's three transients alone take about 62 minutes and the operating point at ff 6, and the length of a run is now set by the plan's own step run (five codes down, two reversals and one update held, three logic cycles an update, about 270 to 300 ns). What is left are structural changes, none of them made yet:

- The operating point of the loop at ff (6 minutes) and of every deck at -40 °C, where Newton fails even from a neighbouring solution. A circuit whose nodes are all defined at -40 °C (the detector's retiming flop has internal nodes at 1e-12 V there) may converge directly.
- The loop bench measures its tables, the detector offset and the lock window again at every corner, about 5 minutes a corner, which the model bench measures too (its detector offset alone is 80 s a corner in each).
- Eight simulations side by side cost 17% more CPU than one alone on this machine.
- The harm bench (19 minutes) and the code-step bench (18 minutes) run a search and a 290 ns transient at every corner.

## Earlier rounds

The sign-off run of CI on a clean clone at commit 7693f95 took 205.9 CPU minutes (203.8 user, 2.1 system) and 44.9 minutes of wall time on eight cores, against 298.1 and 63.0 at commit 06537f8. The budget is still missed by 46 minutes. A second run at commit 0ca6b38, which differs only in the carry bench's figures being read from an include of their own, took 235.7 CPU minutes (233.4 user, 2.4 system) and 53.6 minutes of wall time, with every figure the same. Each bench came out 10 to 20% slower than in the first run (the loop's transistor runs 25.2, 23.9 and 32.2 minutes), so two runs of one CI on this machine differ by about 15%. The table gives each bench's share from that run, as the wall time of each of its simulations (first to last file of its run folder). Eight simulations shared eight cores, so each one's wall time is close to its CPU time, and the column adds up to 204 of the 205.9 minutes.

| Bench | Runs in CI | CI minutes at 7693f95 | CI minutes at 06537f8 |
|---|---|---|---|
| loop | tt, ss, ff | 88.2 (transistor runs 22.2, 21.0 and 27.4, flow power run at tt 4.3) | 116 |
| mismatch | 30 samples at tt | 15.2 | 26.4 |
| codestep | tt, ss, ff | 14.7 | 23.1 |
| model | tt, ss, ff | 13.8 | about 20 |
| model, MSB-leg fault | tt, ss, ff | 11.8 | about 19 |
| harm | tt, ss, ff | 12.9 | 33.3 |
| segment | three corners at both temperature ends | 12.1 | 18.0 |
| segment, MSB-leg fault | | now on the carry bench | about 14 |
| wordgap | tt, ss, ff | 9.5 | 14.8 |
| path | three corners at both rates | 8.3 | 13.5 |
| flow | once | 5.1 | about 5 |
| carry, and its MSB-leg fault | tt, ss, ff, twice | 5.1 | |
| iref, and the reference fault | tt, ss, ff, twice | 3.8 | 5.6 |
| segment configuration | three corners at both temperature ends | 3.2 | |
| logic and the walk fault | twice | 0.4 | |
| unit tests, set-up | once | under 2 | |

The loop's three step runs are now 43% of CI. They cost about 3.7 CPU seconds a simulated nanosecond over 386 ns each, plus the operating point (about 5 minutes at ff, where dynamic gmin stepping fails first), and tolerances do not bring that down (loop-run notes, Cost of the deck). The length of a run is set by the logic: a code an update of four logic cycles, five codes to come down, two reversals for `locked` and one update held. What is left to win elsewhere is small against the 46 minutes: the reference's trim search, which every deck bench runs at its corner (20 to 38 s a run, mostly operating points at -40 °C in gmin stepping), and the model bench's fault rerun. The flow's routing is another: its detailed routing takes about 3.7 of the flow's 5.6 CPU minutes, and a run of the flow at 35% core utilisation in place of 45% (`python3 flow/run_flow.py` on a copy of the project) took 7.2 CPU minutes, so the utilisation stays.

Two rounds of cuts have been made against the budget. The first cut each bench's own deck (solver, saved vectors, stop times, searches and the faults' benches) and took CI from 298.1 to 205.9 CPU minutes. The second tried the loop deck's tolerances, its operating point at ff and the flow's core utilisation, and none of them cut the time (loop-run notes, Cost of the deck). At 7693f95 the remaining 46 minutes or more could not come from the benches' decks alone, because the three loop step runs take about 70 CPU minutes and the other benches are at their step limits with their searches already narrowed.

We also timed the model bench at tt (`signoff sim` of the model bench, 2.4 CPU minutes, schematic) to see what its MSB-leg fault could save if the bench stopped after a fine table that does not rise. The table takes 100 s of the 145, the detector offset 28 s and the model's Icarus cases 16 s, so stopping there would save about 3.5 CPU minutes of CI and lose every model figure of a run whose table fails. That was not done then (it is done now, in the third round).

The length of a step run is what the budget needs to shrink. It is set by the logic: after every code change three words are skipped, because the first word loaded after the change still holds decisions made on the old codes, and the sequencer reads the registered vote a cycle after the first clean word. So an update takes four logic cycles (40 ns at 800 MHz), and the run needs five updates down, two reversals and one held update after the release of reset. The design review's other remedy for the registered vote, a word load moved earlier so that fewer words are skipped (its row L12), is a change to the detector's timing, the logic and the model's word pipeline. A shorter update would also shorten the lock from reset. It was made at commit 3e7d16e (three logic cycles an update), and the step runs now stop at about 266 to 296 ns (loop-run notes, Step runs with three-cycle updates).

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
| segment | tt, −40 and 125 °C | 4.18 | 3.46 | segment-tt-before, segment-tt-after2 |
| segment | ss, −40 and 125 °C | | 3.70 (tap 9 runs still to 9.3 ns) | segment-ss-after |
| path | tt, 533 and 800 MHz | 2.56 | 2.45 | path-tt-before, path-tt-after2 |
| wordgap | tt | 3.35 | 2.98 | wordgap-tt-before, wordgap-tt-after1 |
| codestep | tt | 5.45 | 4.52 | codestep-tt-before, codestep-tt-after1 |
| codestep | ss | | 4.10 | codestep-ss-after |
| iref | tt | 0.61 | bench unchanged, not rerun | iref-tt-before |
| mismatch | tt | 17.5 | 13.5 | mm-20-l12 rerun at commit 545d49c, mm-20-klu |
| mismatch, 10 ps step | tt | | 13.7 | mm-10-klu (the bench's step since then, Mismatch bench notes) |
| carry (new) | tt | | 0.66 | carry-tt |

### Harm bench

The probes now run on KLU, while the reference's trim search and the eight full runs stay on the default solver. Only the six vectors that the bench reads are saved, and the supply is taken from the bias include instead of an operating point of its own. Every probe runs at a 50% input, so its edge times depend only on its code. Each code is simulated once, to the reference drive's third rise plus the largest target still to come plus 50 ps (rather than 1 ns past its own target), and its third rising edges are kept for every later search. The full run of tap 0, fine 0 serves as that code's probe. A search starts from the bracket that the kept probes already give and guesses the boundary from the kept delays, with straight lines between taps and the fine stage's own delay taken from any tap, extrapolated on a log scale towards the top codes. Each guess is followed by its neighbour on the far side, and after four guesses, or after a probe too late to show its edge, the search halves. Because the probe delay rises with tap and fine code, the search lands on the code that halving from the whole range gives. The bench now takes 13 probes at tt, 16 at ss and 15 at ff, against 37 before. The targets, duty cases, grids, full runs and edges read are unchanged.

Every printed figure, the trim codes and `ib_ua` included, is the same as before at tt, ss and ff, and every run lands on the same code. The one change in the output is that a probe too late to show its third edge within the shorter run now fails its `proberise` measure (listed in `may_fail`), so signoff shows `proberise` as none where it showed a range.

Two steps on the way were dropped. With everything on KLU (runs tt-a1, ss-a1 and ff-a1, 2.72, 4.33 and 4.11 CPU minutes) the ff figures were unchanged, but at tt the masters of runs 2 to 6 moved by up to 0.17 ps (`harm_master_duty_ps` 1255.88 to 1255.72 ps), and at ss `ib_ua` moved from 9.79369 to 9.79367 µA with the trim codes unchanged. With the trim search back on the default solver (run ss-a2, 3.48 CPU minutes) the ss masters of runs 1 and 4 to 6 still moved by 0.37 to 0.63 ps (`harm_master_slow_fall_ps` 1126.79 to 1127.42 ps, `harm_master_slow_ps` 1113.51 to 1114.09 ps), over the 0.5 ps that a cut may move a figure. An operating point of the bench's netlist at tap 0, fine 41 at ss on both solvers (a probe deck outside the project, plain ngspice) showed why. The reference's outputs sat 0.18 mV lower on KLU than on the default solver and the fine stage's tail 0.4 mV higher, both within the solver's tolerance, and the bias then settles slowly through the full run. So the full runs went back to the default solver. The first search with every analysis on the default solver (run tt-a1sparse, 4.10 CPU minutes) gave every tt figure exactly as before, which places the moves on the solver and not on the search.

The probes still run on KLU, so a probe delay can differ from the default solver's by a few tenths of a picosecond, and a code within that distance of its target could be read on the other side. The closest seen is run 7 at ss, where fine code 4 of tap 1 came out 650.0 ps against a 650 ps target and read early on both solvers.

At ff the bench is still 0.24 CPU minutes over the 5 minutes it was meant to take. There 22 of the 23 transients need dynamic gmin stepping for their operating point at -40 °C, and the full runs, on the default solver, simulate 50 ns of the bench's 109 ns. Neither has been changed, because a different path to the operating point can land it elsewhere within the tolerance, which is what moved the ss masters on KLU.

### Model bench and the loop bench's measuring part

The loop bench's measuring part is everything it runs before the transistor deck. Its runs were stopped once `loop_op.sp` appeared, so its figures are the wall time from `command.log.cmd` to `loop_op.sp`, with no other simulation of the same series running. The model and loop runs named "before" are at commit 545d49c and those named "after" at commit f3929a1.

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

### Segment, path, word-gap, code-step and reference benches

None of the five benches reaches the share of the budget set for it (segment 1.5 CPU minutes a run, path 1.2, wordgap 2.5 and codestep 3.5 at tt). Path comes closest at 1.19 to 1.23 a run, and the segment gives 1.73 a run at tt. What is left is device evaluation at the step limits the picosecond rows need, and the reference's trim search, which these benches must run as it stands.

### Where the time goes

We timed the stages of one run of each bench by reading the process's CPU time between analyses (probe copies of the run decks, tt). In the segment bench at −40 °C the trim search takes about 20 s, each delay transient 4.5 s (tap 0) to 5.6 s (tap 9) and each power transient 10 s. The search is slow there because every operating point at −40 °C falls back to gmin stepping (about 1 s each against 0.2 s at 25 and 125 °C). In the code-step bench the search takes 33 s and the 290 ns transient 220 s. In the path bench at 800 MHz the search takes 38 s of a 70 s run, because every operating point solves the whole path with its sixteen samplers. ngspice's own counters for a 10 ns stretch of the word-gap bench give 8228 equations, about four Newton iterations a time point, and 74% of the transient in device evaluation on KLU, so the linear solver has little left to gain.

### Segment bench

The delay and power transients run on KLU and save only `din`, `dout` and the segment's supply current. The supply level comes from a `.csparam` instead of an operating point of its own. The delay runs stopped at 9.3 ns and now stop 0.7 ns after the latest second output fall of their tap at ss (code 63 at 7.2 ns for tap 0 and 8.0 ns for tap 9), and the power runs stop at 14.8 ns instead of 15.5 ns. A run that stops before the edge it reads fails the bench, because its measure fails. Ending a run earlier leaves every time point before the end as it was.

At tt these figures moved, all at 125 °C except the first: `lock_step_max_ps` 8.5821 to 8.582 (−40 °C), `fine_range_ps` 347.79 to 347.8, `fine_span_steps` 4.6607 to 4.6608, `fine_step_max_ps` 28.511 to 28.507, `lock_step_max_ps` 7.9436 to 7.9437 and `edge_skew_ps` 7.8158 to 7.8161. `delay_min_ps` (160.94 and 182.83), `delay_max_ps` (1153 and 1200.9), `monotonic` (1 and 1), `power_uw` (924.57 and 964.43) and `power_code41_uw` (985.65 and 1025.5) did not move, nor did the trims and `ib_ua`. At ss the bench gives 197.57 and 212.67 ps minimum delay at −40 and 125 °C, so the segment keeps the 220 ps of the minimum-delay budget on the schematic, with spans of 4.7238 and 3.9154, rise minus fall of 10.855 and −8.259 ps, monotonic codes and 829.71 and 867.95 µW. These match run seg-ss-l12 of the delay segment failure notes (Bias mirror for matching) within 0.01 ps and 0.4 µW. The edge skew misses its 3 ps row at both corners before and after.

### Path bench

The four transients a rate run on KLU and save the five nodes they read, and the supply level comes from a `.csparam`. Each run now ends at 4.25 periods plus 3 ns instead of 5.25 periods plus 3 ns, which is 1.3 ns after the last edge read at tt (the fifth rise at the far samplers, tap 9, fine 63). `duty_pct`, `duty_min_pct`, `duty_max_pct` and `insertion_ps` are unchanged at both rates, and the duties of the single points moved by at most 0.0005%. The shorter runs saved less than the load noise, since the search takes over half of each run.

### Word-gap bench

The deck runs on KLU, and every printed figure is unchanged at tt. Device bypass (`bypass=1`) on top of KLU took the bench to 1.91 CPU minutes (run wordgap-tt-after2) and left every gap unchanged, but it moved the falling sweep's decision by one cycle, so `pd_offset_fall_ps` went from 1.4 to 1.0 ps and `pd_offset_ps` from 1.2 to 1.0 ps. Bypass was dropped, because the detector offset is a picosecond figure of this bench.

### Code-step bench

This takes over the solver change first made on an older base (commit 05f7c74). The transient runs on KLU, only `din`, `dout`, `vdd` and the register's supply current are saved, and `.ic` lines hold the code register's masters at the first code (40) through the operating point. Every printed figure at tt is unchanged. At ss the bench gives `outside_ps` 1.4125 ps (from the carry 31 to 32), trims 27 and 6 and `ib_ua` 9.8021 µA. It was not run at ss before the change on this base, so the ss figures have no comparison here. The code-step row misses its 1 ps limit at tt before and after (2.5 ps) and at ss after.

### Reference trim search

The search in the bias include stays on the default solver. A probe of the segment deck at tt and −40 °C ran the search on KLU with the same trims and `ib_ua` (9.62533 µA) but no faster (20.7 against 19.4 CPU seconds), since the operating points spend their time in device evaluation too. The iref bench's transient on KLU took 0.65 CPU minutes against 0.61 and was left as it was. A cheaper search needs operating points at −40 °C that converge without gmin stepping, or a narrower TC search, in the bias include that the harm bench and the model share. The third round made each operating point cheaper instead, by keeping the rest of the bench at 0 V through the search (section "Third round of cuts").

### Mismatch bench

The mismatch bench now runs on KLU with Newton allowed 200 iterations before gmin stepping, ends each transient once the detector's clock has risen and the slave has fallen for the second time, saves only the five vectors its measures read, and interpolates the lock search on 1/(95 − code) instead of 1/(75 − code). The samples, seeds, edges, step limit, lock rule and figures are unchanged. The 30 samples took 171 transients instead of 194, and samples 1 and 2 alone, run twice in turn on each bench, took a third less CPU time (76.1 against 50.6 s on average). Every figure of the nominal circuit and of 15 samples is the same to the printed digit. Eleven samples stopped on a neighbouring code inside the same fine step and one came to its code through gmin stepping, and they moved by up to 3.4 ps, most of which is the 20 ps step's noise (mismatch notes, under Results). The row quarter_mismatch went from 14.82 ps (mean 0.45, sigma 4.79) to 14.65 ps (mean 0.15, sigma 4.83), the rising error from 3.54 ± 3.74 to 3.46 ± 3.80 ps and the falling error from 15.38 ± 3.16 to 15.28 ± 3.15 ps (mean ± sigma). In CI the same samples took about 26 CPU minutes before, so the 12 aimed at there are not shown to be reached.
