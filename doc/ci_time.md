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

## Bench CPU time

CPU time is user plus system time of `signoff sim signoff/macrostrobe.toml BENCH --corner C -j 1`, taken with `/usr/bin/time` on the shared eight-core machine while other simulations ran, so a single figure carries about 15% of load noise. "Before" is commit 545d49c and "after" is the bench as committed here. A segment run at a corner holds both temperatures and a path run both rates, so their rows are two ngspice runs. Every figure is from the schematic.

| Bench | Corner | CPU minutes before | CPU minutes after | Runs |
|---|---|---|---|---|
| segment | tt, −40 and 125 °C | 4.18 | 3.46 | segment-tt-before, segment-tt-after2 |
| segment | ss, −40 and 125 °C | | 3.70 (tap 9 runs still to 9.3 ns) | segment-ss-after |
| path | tt, 533 and 800 MHz | 2.56 | 2.45 | path-tt-before, path-tt-after2 |
| wordgap | tt | 3.35 | 2.98 | wordgap-tt-before, wordgap-tt-after1 |
| codestep | tt | 5.45 | 4.52 | codestep-tt-before, codestep-tt-after1 |
| codestep | ss | | 4.10 | codestep-ss-after |
| iref | tt | 0.61 | bench unchanged, not rerun | iref-tt-before |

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

The search in the bias include stays on the default solver. A probe of the segment deck at tt and −40 °C ran the search on KLU with the same trims and `ib_ua` (9.62533 µA) but no faster (20.7 against 19.4 CPU seconds), since the operating points spend their time in device evaluation too. The iref bench's transient on KLU took 0.65 CPU minutes against 0.61 and was left as it was. A cheaper search needs operating points at −40 °C that converge without gmin stepping, or a narrower TC search, in the bias include that the harm bench and the model share.
