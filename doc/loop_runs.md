# Transistor loop runs

The loop bench (`make loop CORNER=tt`) answers a phase step on transistors. The deck of `model/transistor_loop.py` holds every block of `cells/` on transistors at 800 MHz, each block on its own supply source, with sixteen sampler loads and the route on the strobe, and `dll_ctrl` in d_cosim under Icarus. The logic comes out of reset with its codes preset five codes above the model's lock code (parameters `TAP_RESET` and `FINE_RESET`), and the buffered code lines of the master and the slave start there too (`.ic`), so every decision in every word is made on the preset codes. The harness writes `run` and `force` together with the release of reset, which starts tracking without a code change. The transient stops one update after the logic's own `locked` has risen (the harness raises its `done` line and ngspice's `stop when` ends the run), or after thirteen updates when it never rises. The model runs from the same preset, with the same reset and force, in Icarus, for at least as long.

Segment 1, the slave and the detector's reference path are each driven through `segdrv`, a copy of a segment's output stage loaded by a segment input and a replica, so every segment sees the drive that segments 2 to 4 see and the rising lock still cancels the copy's delay. The slave's code register takes its own code bus (`scode0` to `scode5`, from `slave_fine` through kit buffers).

## Lock code of the model

The bench measures only what the step needs, with every segment driven as in the loop (`segdrv` loaded by a replica). The walk points (14 segment runs) give the tap as the logic's walk and landing vote choose it, with one more run where the landing vote needs (late tap, fine 0). The lock code, the first code that reads late above one that reads early, is then found by halving the codes between an early and a late point, with 64 standing for a code above the range as in the logic's fine search. The model gets the codes from three below the lock code to two above the start, run settled.

Those window codes are run first, in one deck, around a guess of the lock code. The guess draws the fine part through the walk's own codes (0, 38 and 50 at tap 0, and 50, 57 and 63 at tap 9) on the hyperbola of a starved stage, and falls back to straight lines where the points do not bend that way. The halving then starts from the closest early and late codes that the window gives, so a good guess leaves it nothing to run, and a poor one costs a few more settled runs and a second window deck for the codes still missing. Both give the lock code of the halving over the whole bracket as long as the settled decisions rise once with the code, as they do for a segment whose delay rises with the code. Where the window's decisions fall back somewhere, the halving keeps the whole bracket. At tt (run loop-tt-after, schematic) the guess was the lock code itself (tap 1, code 35), so the bench ran the walk deck, the landing point and one window deck of 11 codes. Before, it ran five halving points, each its own ngspice process, and 8 more window codes.

## Checks and figures

| Figure or check | Meaning |
|---|---|
| `agreement_pct` | largest code difference between the model and the transistors, logic cycle by logic cycle from the release of reset, up to the first reversal in either run, as a percentage of the 5-code offset applied (one code is 20%) |
| `lock_code_difference` | difference of the two runs' codes at their first reversals |
| `locked` | 1 when the logic's `locked` rose and held for one update and the run ended on `done` |
| `quarter_error_ps` | largest magnitude of the slave delay (`slave_in` to `slave`) less T/4 on both edges, from the rise of `locked` to the end; `quarter_rise_*` and `quarter_fall_*` give each edge's range |
| `dither_*_codes` | span of the master's and the slave's codes over each run's locked window |
| `power_*_mw` | average supply power of each block over the locked window; `power_mw` is their sum, with the logic's from the flow at tt |
| first correction | each run's first code change must go towards the lock code, or the bench fails |
| ctl_clk | exactly eight pad rising edges between successive ctl_clk rises, or the bench fails |
| word | exactly eight rising edges of the decision clock (`xpd.dck`) between successive `load` rises, or the bench fails |

Both runs' master and slave codes are printed one a logic cycle.

| Block | Supply net | Contents |
|---|---|---|
| rx | `vdd_rx` | receiver |
| seg1 to seg5 | `vdd_seg1` to `vdd_seg5` | one segment each, fine stage and coarse line |
| codereg | `vdd_code` | the five code registers |
| rep | `vdd_rep` | replicas r1 to r4 and the reference's, the three `segdrv` copies, their dummy replicas and the dummy segment inputs |
| obuf | `vdd_obuf` | output buffer and the sixteen samplers (the route is passive) |
| pd, div8, harm, iref | own nets | detector, divider, harmonic check with its dummy inverter on pdclk, reference |
| drivers | `vdd_drv` | kit buffers of the tap, code, slave code, enable and trim lines |

## Step runs

Every run below is `signoff sim signoff/macrostrobe.toml loop --corner C -j 1` at commit 72c2c65 (tt and ss) and at commit fc92b2d with the loop bench's longer time-out (ff), both before the fine stage's bias mirror was lengthened for matching, schematic, with the committed `dll_ctrl` (slave on its own code, three words skipped after each code change, so four logic cycles an update), the fine stage at half its standing current and the model's tables in their settled state (the model's failure notes, on the first edge). Transistor CPU is the operating-point run and the transient together.

| Corner | Lock, model | Start | Codes, both runs | Agreement, lock codes | Quarter error | Power | Transistor CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | tap 1, fine 35 | 40 | down one code an update to 34, then 35, 34, 35; `locked` from 345.8 ns, stop at 385.8 ns | 0%, 0 codes | 8.53 ps (rising 4.60 to 5.07, falling 8.12 to 8.53) | 10.23 mW (9.18 analog, 1.05 logic) | 24.7 min | 36.8 min |
| ss | tap 0, fine 48 | 53 | down to 47, then 48, 47, 48; `locked` from 346.0 ns, stop at 386.1 ns | 0%, 0 codes | 10.32 ps (rising 5.65 to 5.99, falling 9.90 to 10.32) | 7.23 mW analog | 23.9 min | 29.5 min |
| ff | tap 1, fine 45 | 50 | down to 44, then 45, 44, 45; `locked` from 345.6 ns, stop at 385.7 ns | 0%, 0 codes | 12.86 ps (rising 6.39 to 6.95, falling 11.72 to 12.86) | 9.65 mW analog | 40.7 min | 49.7 min |

At every corner the model and the transistors took the same code in every logic cycle, from the start to the end of the run. Both stepped down one code an update from four logic cycles after the release of reset, reversed one code below the lock code, and dithered over two codes. The slave took the master's code down to the lock code and then stayed there (`dither_*_slave_codes` = 0), so the strobe carries none of the master's dither. The first correction went towards lock in both runs, each word carried eight decisions and ctl_clk came once every eight input cycles. The falling edge still lies 4 to 6 ps behind the rising one on the slave, the segment's own rise minus fall at 800 MHz.

With the tables on the first edge, the same step run at ss locked four codes below the model (transistors 47 and 48, model 51 and 52) in the sign-off run of CI before, and the ff run there did not lock within the time-out. The settled tables moved the model's lock by three codes at every corner and closed the gap.

At ff the operating-point run without bypass took about 16 CPU minutes, against about one at tt and ss, so the transistor run there took 40.7 CPU minutes against the budget of 20 and the limit of 30. At tt and ss it took 24.7 and 23.9 minutes, over the budget and inside the limit. Dynamic and true gmin stepping both fail there, and source stepping then converges. More dynamic gmin steps, 1000 initial iterations, `rshunt`, no gmin stepping at all, and `.nodeset` on the five fine stages and on the code registers' latches (from a segment deck's operating point and from the codes) left it failing the same way (ff probes of the operating-point deck, plain ngspice). The loop bench's time-out is 75 minutes for that reason.

In the sign-off run of CI on a clean clone at commit 06537f8, with the fine stage's bias mirror at L = 12, the step runs landed on the same lock codes, agreed with the model in every logic cycle (0%, lock codes equal) and locked at every corner. The quarter error was 7.28 ps at tt (rising 3.34 to 3.90, falling 6.75 to 7.28), 10.43 ps at ss (rising 5.67 to 6.09, falling 9.99 to 10.43) and 11.31 ps at ff (rising 4.23 to 5.36, falling 9.51 to 11.31). The transistor runs took 24.1, 22.3 and 29.7 CPU minutes. At ff the operating point there needed true gmin stepping but no source stepping.

The sign-off run of CI at commit 7693f95, after the CPU cuts in the model's measuring decks and the new lock search from the settled window, found the same lock codes (tt tap 1 code 35, ss tap 0 code 48, ff tap 1 code 45), agreed with the model in every logic cycle again and gave the same quarter errors (7.28, 10.43 and 11.31 ps). Its transistor runs took 22.2, 21.0 and 27.4 CPU minutes.

## Step runs with three-cycle updates

With the word loaded one input cycle after the ctl_clk rise and the vote taken straight from it (the `dll_ctrl` failure notes), an update takes three logic cycles. Every run below is `signoff sim signoff/macrostrobe.toml loop --corner C -j 1` (runs loop4-tt, loop4-ss and loop4-ff), schematic, on the segment without its estimated wire loads.

| Corner | Lock, model | Start | Agreement, lock codes | `locked` from, stop | Quarter error, rising and falling | Power | Transistor CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | tap 1, fine 37 | 42 | 0%, 1 code | 235.8 ns, 265.9 ns | 4.76 to 5.19 and 8.08 to 9.38 ps | 10.37 mW (9.07 analog, 1.30 logic) | 20.3 min | 33.4 min |
| ss | tap 0, fine 49 | 54 | 0%, 0 codes | 266.0 ns, 296.1 ns | 6.20 to 6.61 and 10.74 to 11.21 ps | 7.14 mW analog | 21.1 min | 25.8 min |
| ff | tap 1, fine 47 | 52 | 0%, 0 codes | 265.6 ns, 295.7 ns | 6.87 to 7.59 and 12.23 to 13.65 ps | 9.54 mW analog | 29.4 min | 35.8 min |

The loop locked at every corner, the model and the transistors took the same code in every logic cycle up to the first reversal, and the slave held still over the locked window (`dither_*_slave_codes` = 0), the master dithering over two codes. At tt the transistors reversed one code below the model, the row's limit. The runs stop 80 to 90 ns earlier than with four-cycle updates, and the transistor runs took 2 to 4 CPU minutes less a corner. The bench CPU at tt includes the flow's power run.

The sign-off run of CI on a clean clone at commit 677e029 gave the same lock codes, code trajectories and lock and stop times at every corner, and quarter errors within 0.01 ps of those runs (tt 9.38 ps, rising 4.76 to 5.19 and falling 8.08 to 9.38; ss 11.21 ps; ff 13.65 ps, rising 6.86 to 7.59 and falling 12.23 to 13.65), 0% agreement with lock codes 1, 0 and 0 apart, and `power_mw` = 10.40 mW at tt (9.07 analog and 1.33 logic, the logic's power on the flow bench's routed layout). Its transistor runs took 21.0, 21.8 and 29.3 CPU minutes (`loop_cpu_min`), the operating point at ff about 6 of them.

## First run on the extracted segment

Once the segment was drawn we ran the whole sign-off of the loop configuration once with the extracted segment in all five places (`signoff run signoff/macrostrobe.toml --only spec` in a copy of the project at commit 8feac3d, whose configuration gave `seg` its layout key, extracted layout for the segment and schematic for every other block, `segdrv` and `seg_input_load` still with their estimated wire loads). The committed configuration still simulates the segment's schematic, because two rows broke.

| Corner | Lock (tap, code) | Codes, transistors | Agreement, lock codes | Quarter error, rising and falling | Analog power | Transistor CPU |
|---|---|---|---|---|---|---|
| tt | 0, 42 | 47 down to 40, dither 40 and 41, `locked` from 385.8 ns | 0%, 1 code | 3.04 and 13.07 ps | 8.67 mW | 42.5 min |
| ss | 0, 34 | 39 down to 32, dither 32 and 33, `locked` from 386.0 ns | 0%, 1 code | -1.96 and 8.86 ps | 8.15 mW | 42.5 min |
| ff | 0, 45 | 50 down to 44, dither 44 and 45, `locked` from 345.6 ns | 0%, 0 codes | 7.18 and 16.17 ps | 9.27 mW | 48.9 min |

The loop locked at every corner, and with the line slower the lock moved from tap 1 to tap 0 at tt and ff. At tt and ss the transistors reversed one code below the model, which reversed at the lock code, so the lock codes differ by one, the row's limit. `power_mw` came to 9.70 mW at tt (8.67 analog and 1.03 logic), under the 10 mW row, since each segment draws 0.90 to 0.93 mW at tap 0 against 1.03 mW at tap 1 on the schematic.

Three rows broke. `walk_step` reached 0.452 T at ss against 0.45, because the coarse step grew by a fifth. The mismatch bench stopped in all 30 samples, because its lock search expects the lock above tap 0 and now finds the master late at tap 0, code 50 and at tap 1, code 0. And the transistor runs took 42 to 49 CPU minutes against the limit of 30 (they shared the machine with a run of CI for part of the time), about 6 CPU seconds a simulated nanosecond against 3.5 on the schematic, so CI would grow by about 60 CPU minutes. `edge_skew` (15.4 ps at ss and 125 °C) and `code_step` (6.0 ps at ff) came out worse than on the schematic and stay pending. Every other row passed: the segment rows (minimum delay 279.4 ps, span 4.16, monotonic), the model's lock times (1340 and 1268 cycles), the range flag, the harmonic check, the path's duty and the fine step at lock (6.93 ps at ff). The walk and the lock window still have to be designed from the extracted tables, the mismatch bench's search taught to start at tap 0, and the deck's cost brought down, before the loop configuration takes the layout.

## Power by block at tt

| Block | Power | Plan |
|---|---|---|
| rx | 0.52 mW | 0.6 |
| five segments | 5.01 mW (1.00 each) | 2.8 |
| code registers | 0.19 mW | 0.8 with pd and div8 |
| pd | 0.23 mW | |
| div8 | 0.19 mW | |
| replicas, drive copies and dummy loads | 0.85 mW | 0.3 |
| obuf, samplers and route | 1.76 mW | 1.5 |
| harm | 0.18 mW | |
| iref | 0.13 mW | 0.2 |
| tap, code and trim drivers | 0.004 mW | 0.2 |
| analog in all | 9.07 mW | |
| logic (flow, activity of this run) | 1.30 mW | 1.4 |
| total | 10.37 mW | 7.8, limit 10 |

These are the tt step run's with three-cycle updates (run loop4-tt, schematic), over its locked window (235.8 to 265.9 ns). The bench itself printed `power_mw` = 10.50 mW, with 1.43 mW of logic from a conversion that still dropped the vote nets' names; the flow run again on the same dump with the names kept gives 1.30 mW (the logic flow failure notes). The segments take 55% of the analog power, and each fine stage's two tails about half of a segment's (the notes on power).

## Cost of the deck

We timed the deck before the step run was built (tt, trims 16 and 8, forced to tap 1, fine 41 after reset, receiver-driven segments). ngspice's own accounting (`rusage all`) gives 6.3 to 6.9 s of subcircuit and parameter expansion and 2.3 to 2.5 s of parsing in every run of this deck, not the 136 s recorded for an earlier deck (section "CPU time" below). The operating-point run took 53.5 to 77 s, 47 s of it in 1244 Newton iterations without bypass. A 40 ns transient from that point took 127.3 CPU seconds with its own setup, about 2.8 s a simulated nanosecond once the 16 s of setup are taken out, and a 20 ns probe took 71.0 s of transient analysis, 3.55 s a nanosecond, in 2184 time points of 4.4 iterations each, so the steps sit at the 10 ps limit. In the tt step run above the transient took 1064.7 s for 305.8 ns, 3.48 s a nanosecond.

Since the expansion is small, the run's cost was cut through its length: the codes are preset at reset and the force goes with the release of reset (20.8 ns against 41 ns before), and the run stops one update after the logic's lock instead of at a fixed time. The loads were left alone, because the sixteen samplers are already two kit-multiplied instances and the route two pi sections. The step limit stays at 10 ps (next section).

Tolerances and the operating point were tried next, on copies of the tt and ff decks of the sign-off run of CI at commit 06537f8, run in plain ngspice with the run folder's own `.spiceinit` settings. A 40 ns transient of the tt deck from its operating point took 19,166 Newton iterations in 4361 time points (4.4 a point) and 120.8 CPU seconds. With `reltol` at 2e-3 it took 18,756 iterations and 127.6 s, and it moved the slave's edges by up to 1.23 ps. With `reltol` 2e-3, `vntol` 1e-5 and `abstol` 1e-11 it took 18,355 iterations, and with `vntol` 1e-5 and `abstol` 1e-10 alone 18,752, both about as slow. The iterations are set by the circuit's activity rather than by the tolerances, so the deck keeps ngspice's defaults. The same probe run again on a quieter machine took 141.9 s, so two runs of one deck differ by about 20%.

The ff operating-point run took 5.2 CPU minutes on its own, where dynamic gmin stepping fails and true gmin stepping finishes. With `gminsteps=20` ngspice goes straight to the older gmin stepping, which failed, and then source stepping failed too, after which the run was stopped. The transient operating point (`optran 0 0 0 100n 10u 0`) failed on a time step too small at once, and with a 1 ns step for 1 us it found a point in the first of its two solves and failed in the second. The operating point stays as it is.

## Step limits

Segment tables (the model's lock code and window, row `fine_step_at_lock`, 8 ps): the segment deck of `model/blocks.py` at ss (1.71 V, 125 °C, trims 27 and 6), tap 0, codes 44 to 60, driven through `segdrv`, at a 5 ps and a 2.5 ps step. Halving the step moved the delays by -0.10 to -0.19 ps and the fine steps by at most 0.08 ps, against a tenth of the row's limit (0.8 ps), so the tables stay at 5 ps. The fine step at code 52, the ss lock, is 7.73 ps in that probe (the larger of its two sides, as the row takes it).

Loop deck (row `quarter_error`, 20 ps): 40 ns of the step deck at tt from the step's start (tap 1, fine 46) at several step limits, each slave edge compared with the same edge of the other run from 10 to 39 ns (47 edges). The slave sits at codes 46 and 45 there, not at lock, so its error is large.

| Step limits | Rising edges moved | Falling edges moved | Largest error | Transient CPU for 40 ns |
|---|---|---|---|---|
| 20 → 10 ps | -3.73 to -1.31 ps | -5.22 to -2.46 ps | 39.05 → 34.33 ps | 94 s at 20 ps |
| 10 → 5 ps | -2.12 to -0.79 ps | -2.10 to -0.26 ps | 34.33 → 33.55 ps | 133 s at 10 ps (from a 60 ns run), 236 s at 5 ps |
| 10 → 8 ps | -0.89 to -0.51 ps | -0.70 to +0.16 ps | 34.33 → 34.22 ps | 163 s at 8 ps |
| 8 → 4 ps | -1.91 to +0.60 ps | -2.27 to +0.70 ps | 34.22 → 34.24 ps | 300 s at 4 ps |
| 10 → 5 ps, no `xtrtol` | -4.12 to -2.12 ps | -4.11 to -2.34 ps | 37.26 → 33.48 ps | 212 s at 10 ps |

Halving the limit from 10 to 5 ps moved the row's figure by 0.78 ps, within a tenth of its limit, but single edges by up to 2.12 ps, just above it. Halving 8 ps moved single edges as far (2.27 ps), so that much scatter stays at any limit the budget allows, and the limit stays at 10 ps. Without `xtrtol` the edges moved further.

## Earlier runs

Before the step run, the loop run was started by `force` after reset, at the lock tap and 16 fine codes below the lock code, and the receiver drove segment 1, the slave and the detector's reference directly. The first two runs below were made outside sign-off with the same deck, at tt (1.8 V, 25 °C, schematic), and a header and netlist written by hand in place of the ones that sign-off writes, for 600 ns. The last three are `make loop CORNER=tt` (`signoff sim` of the loop bench at tt, schematic), started from the model's lock code at tt less 16, and stopped 27 updates after the force.

| Run | Blocks | Start | CPU | Result |
|---|---|---|---|---|
| first cut | first-cut fine stage, C2MOS detector flops | tap 1, fine 34 | 48.1 min | did not hold lock; see below |
| reworked fine stage | DAC fine stage, TSPC detector flops | tap 0, fine 29 | 43.0 min | lock at code 47 and 48 from 520 ns, held to 600 ns, after a false early lock; see below |
| lines held at the operating point | as above, segment tables biased from the reference, `.ic` on every line the logic drives | tap 0, fine 26 | 35.4 min, beside two other runs | lock at 44 and 45 from 530 ns to 590 ns, after a false lock at 170 ns; `locked` = 0 because lock was not held from its first rise |
| logic reset from time zero | as above, harness asserts reset at time zero | tap 0, fine 26 | 35.9 min | lock at 44 and 45 from 460.7 ns, held to 580 ns |
| xtrtol 7 | as above, `set xtrtol=7` | tap 0, fine 26 | 25.5 min | lock at 44 and 45 from 460.7 ns, held to 580 ns |

### First cut

The fine code climbed one code every update from 34 to 50, reversed twice (50, 49, 50), declared lock, and then climbed without a reversal to 58, so lock was lost again. The slave delay, taken edge by edge from the same run, rose smoothly from 267 to 313 ps up to 360 ns and then jumped to between 349 and 735 ps, because the first-cut fine stage stopped passing 800 MHz edges once the code rose past about 50. That stage shared charge between its legs and the starved node, so its delay depended on the clock period. It was replaced by the DAC fine stage (design review row 14).

### Reworked fine stage

The code went 29, 30, 29, 30: the second vote after the force read late at code 30, where the master is about 1000 ps and should read early. Those two reversals declared lock at 110 ns, and the loss rule dropped it at 170 ns as the code climbed. The code then climbed one code an update to 48, dithered between 47 and 48, and lock rose again at 520 ns and held to the end of the run (three updates). The cause was found after the run: the logic's outputs are unknown at the operating point, so the reference enable was low there and the reference only started after time zero. A 100 ns probe of the deck showed the master line passing no edge in its first 100 ns and the detector reading late throughout. The reference therefore settled while the loop was already tracking, and in full2 that moved every delay during the first votes. The deck now holds the reference enable and the reset tap at the operating point (`.ic` on the buffered lines inside the core); a 12 ns probe then showed the bias at 0.51 to 0.57 V from time zero and the master passing edges. The whole run has not been repeated with that change. After 520 ns the slave's rising delay was 315 to 323 ps and its falling delay 355 to 366 ps, so the quarter-cycle error over both edges is 54.4 ps, and the supply power was 7.34 mW. The walk of that version of the logic had no point at fine 25; the force path does not use the walk.

### Lines held at the operating point, and the logic's reset from time zero

The segment tables of the model are now measured with the segment biased by the reference at its reset trims, and the deck puts `.ic` on every line that the logic drives. The model then locked at codes 42 and 43 at tt, so the force started at fine 26. The run still took a false lock: the code went 26 to 29, back to 28, up to 31 (lock declared at 170 ns and lost at 230 ns), then climbed to 45 and locked at 44 and 45 from 530 ns. The slave delay at code 0 grew from 217 to 361 ps in the 40 ns before the force, peaked at 590 ps near 100 ns and settled after 180 ns. The cause was the logic's lines, which sat at 0 V until the harness's first clock edge; it is written up with its fix in `doc/failures/model.md`. With the harness asserting reset at time zero, the next run climbed one code every update from 26 (force at 40.7 ns) to 45, turned at 44, and declared lock at 460.7 ns at 44 and 45, dithering between them to the end of the run. `set xtrtol=7` left that trajectory unchanged to the code.

Figures of the xtrtol 7 run over the locked window (460.7 to 580 ns): the slave's rising delay 312.7 to 319.4 ps and its falling delay 345.4 to 352.6 ps against T/4 = 312.5 ps, so the quarter-cycle error over both edges is 40.1 ps (design review L1, the falling edge); supply power 9.00 mW, analog only; agreement with the model 0% over the approach (both runs climb one code an update), and lock codes 44 and 45 against the model's 42 and 43, a difference of 2 against the project's row of 1. The loop was at lock for only six updates before the 580 ns stop, because the transistors locked two codes further than the model; the bench now allows five updates for the lock instead of three, which stops at 620 ns.

### The fast corner in CI

In the first CI sign-off run of this landing (clean clone, ff, 1.89 V, -40 °C, schematic), the model locked at tap 0, fine 54, so the force started at 38. The transistor code rose to 41, fell one code an update to 35, took a false lock at 240 ns, lost it at 300 ns and then climbed one code an update to 54 by 600 ns without a second lock, so the bench voided its figures. The first rise and fall look like the early disturbance found at tt, but at ff it has not been probed yet. In the same run the tt bench ran 620 ns, locked from 460.7 ns and held to the end, with 27.6 CPU minutes for the transistor run.

### CPU time

The first cut took 48.1 CPU minutes for 600 ns, of which about 2 minutes were ngspice's subcircuit and parameter expansion. Short runs of 40 ns with the TSPC detector measured 3.6 s of analysis a simulated nanosecond with a 10 ps step limit; a 20 ps limit took longer (more rejected steps), and trtol = 10 changed nothing. KLU cut the analysis time by a factor of three against the default sparse solver, and device bypass by another 20%. Those settings are in the deck.

XSPICE devices make ngspice cut the truncation-error tolerance trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in the log), which is why an explicit trtol changed nothing; the control variable `xtrtol` sets it back. On 30 ns probes of the deck at tt from the same start, `xtrtol=7` took 13,742 Newton iterations against 18,721 and moved the slave delays by -1.1 to +0.5 ps; `xtrtol=7` with a 20 ps step limit took 9,134 iterations but moved them by up to 6.8 ps, so the step limit stays at 10 ps. `reltol` of 1.5e-3 and 2e-3 cut the iterations by 17% and 24% and moved the delays by up to 0.7 and 1.0 ps; it stays at the default. The whole run at tt then took 25.5 CPU minutes for 580 ns (xtrtol 7 run), of which about 2 minutes are subcircuit and parameter expansion and half a minute the operating point. The same run without `xtrtol` took 35.9 minutes. Times on this machine varied by up to half between runs of the same deck, so each figure is from one run.

### Plots

`doc/lock_transient.png` is drawn by `doc/plots.py` (function `lock_transient`, which needs matplotlib) from `step_run.json` of the tt step run in the section on step runs, with the model's codes placed on the transistor run's logic cycles. `doc/tuning_curves.png` is drawn by the same script from the settled tap 0 fine table of the model bench at ss (`signoff sim` of the model bench at ss with the model code of commit 72c2c65, schematic). Its kinks at codes 48 and 56 are where the settling was measured; it is taken linearly between them.

### Whole approach with three-cycle updates

The logic now registers the word on ctl_clk and skips two words after each code change, so one update takes three logic cycles (30 ns at 800 MHz) instead of two, and the whole approach from 16 codes below the lock runs 23 updates after the force, about 730 ns. These runs were made with `signoff sim` of the loop bench in that form, one corner each, before the fine stage with true and complement ramps landed (schematic, reference trims from the bias include's search).

| Corner | Trims (current, TC) | Lock code, model | Result | Transistor run CPU | Bench CPU |
|---|---|---|---|---|---|
| tt | 16, 8 | tap 0, fine 47 | locked from 580.7 ns, held to the end; agreement 0%, lock codes equal; quarter error 30.1 ps (falling edge); power 9.34 mW analog plus 1.32 mW logic | 55.0 min | 69.8 min |
| ss | 27, 6 | tap 0, fine 41 | locked from 621.0 ns, held; agreement 0%, lock codes one apart; quarter error 44.1 ps; power 8.91 mW analog | 50.4 min | 60.3 min |
| ff | 8, 10 | tap 0, fine 50 | no lock: the code climbed from 34 to 35, took a false lock, fell and climbed again; `bias_settle_ns` 705, so the reference had not settled when the force came | 55.1 min | 70.2 min |

The transistor run alone took 50 to 55 CPU minutes a corner against the specification's 30, so the loop bench now uses the specification's two-run form (next section). The slowdown against the 25.5 minutes of the xtrtol 7 run comes from the larger deck: the coarse cells now carry a dummy turn-around input and a static thermometer chain, and a 40 ns probe of the deck at tt gave 172 s of analysis (4.3 s a simulated nanosecond) and 136 s of subcircuit and parameter expansion.

At ff the deck's operating point put every ib line at 0.92 V, against about 0.55 V once the reference has settled, and the lines then wandered between 0.54 and 0.62 V for the whole run. The operating point was false: with device bypass on, gmin stepping at ff ended on a point that is no solution of the circuit (`doc/failures/model.md`). The loop bench now solves the operating point in a first run without bypass and holds it with `.ic` in the run itself.

### Two-run form

The specification lets two runs stand in for the closed loop when it takes over 30 minutes a corner. Until the step run, the loop bench ran both at every corner and named its figures after them.

| Run | What runs | Figures |
|---|---|---|
| approach | the edge-by-edge model with the logic in Icarus, from the force 16 codes below the model's lock code for as long as the whole transistor run was (23 updates) | `approach_locked`: the codes turn and stay within one code of the lock code |
| hold | the whole transistor deck with the logic in d_cosim, forced to the model's lock code, for 3.5 updates after the force, and the model from the same force for the same time | `hold_locked` (the logic declares lock from its own two reversals and holds it), `agreement_pct` (largest code difference between the two runs as a share of the approach's 16 codes), `lock_code_difference` (over the last two logic cycles), `quarter_error_ps` on both slave edges and `power_mw`, both from one update after the force to the end |

`locked` was 1 when both runs held lock. Its `agreement_pct` divided by the approach's 16 codes, an offset that the hold run never applied, so it read 12.5% at every corner and could not fail (design review of the corners, row C1). At tt, before the new fine stage, the hold run locked from 130.7 ns with agreement 0%, equal codes, a quarter error of 30.4 ps and 10.74 mW (9.33 analog, 1.41 logic), in 12.6 CPU minutes for the transistor run and 26.5 for the bench, of which about 5 minutes are the flow's power run at tt.

### Hold runs with the fine stage of true and complement ramps

| Corner | Lock code, model | Hold run | Quarter error | Power | Transistor run CPU | Bench CPU |
|---|---|---|---|---|---|---|
| tt | tap 1, fine 35 | 35, 36, 35, 34: holds, agreement 12.5%, codes equal at the end | 23.7 ps | 11.35 mW (9.98 analog, 1.37 logic) | 9.9 min | 21.8 min |
| ss | tap 0, fine 54 | 54, 55, 54, 53: holds, agreement 12.5%, codes equal at the end | 48.8 ps | 7.62 mW analog | 9.6 min | 18.1 min |
| ff | tap 1, fine 47 | 47, 46, 45, 44: does not hold; the force waited to 180.6 ns, but the ib lines still moved until 277.7 ns (an earlier hold run with the force at 40.6 ns: bias settled at 127.9 ns, codes two from the model) | | | 26.9 min | 37.3 min |

The ff hold run in the table had its force moved to 16 logic cycles, because the first hold run there found the ib lines settling only after 128 ns. With the later force they had not settled either, and the code fell one code an update, so the force is back at its first cycles at every corner (the harness keeps its `FORCE_STEP` parameter).

### Hold runs from an operating point solved without bypass

The deck now runs twice: one 10 ps step without device bypass to find the operating point, then the hold run with bypass, started from that point. These are `signoff sim` runs of the loop bench, one corner each, before the first coarse step was resized and the receiver's output nfet widened. The transistor run CPU includes the first run (1.7 minutes at tt, 4.5 at ff), and the machine ran about a third slower than in the table above, judged by the model tables that both benches measure.

| Corner | Lock code, model | Hold run | Quarter error | Power | Transistor run CPU | Bench CPU |
|---|---|---|---|---|---|---|
| tt | tap 1, fine 35 | 35, 36, 35, 34: holds, agreement 12.5%, codes equal at the end, ib settled from the start | 23.1 ps; rising edge within 2.8 ps, falling edge 18.5 to 24.0 ps late | 11.31 mW (9.99 analog, 1.32 logic) | 14.8 min | 29.1 min |
| ff | tap 1, fine 47 | 47, 48, 47, 46: holds, agreement 12.5%, codes equal at the end, ib settled from the start | 34.4 ps; rising edge 0.7 to 12.1 ps and falling edge 22.2 to 35.0 ps late | 9.99 mW analog | 18.0 min | 29.6 min |

### Hold runs in the sign-off run of CI

These come from the sign-off run of CI on a clean clone, with the first coarse step resized (cell 1 as its own cell) and the receiver's sharper falling clk edge, schematic at every corner. CI runs eight benches at a time, so its CPU minutes run above those of a bench alone.

| Corner | Trims (current, TC) | Lock code, model | Hold run | Quarter error | Power | Transistor run CPU |
|---|---|---|---|---|---|---|
| tt | 16, 8 | tap 1, fine 41 | 41, 42, 41, 40: holds, agreement 12.5%, codes equal at the end | 19.1 ps; rising -3.7 to +3.3 ps, falling 11.6 to 19.4 ps late | 11.47 mW (10.12 analog, 1.35 logic) | 14.1 min |
| ss | 27, 6 | tap 0, fine 53 | 53, 54, 53, 52: holds, agreement 12.5%, codes equal at the end | 31.4 ps; rising -4.2 to +14.4 ps, falling 12.8 to 31.6 ps late | 7.76 mW analog | 12.4 min |
| ff | 8, 13 | tap 1, fine 49 | 49, 50, 49, 48: holds, agreement 12.5%, codes equal at the end | 28.6 ps; rising -1.6 to +13.3 ps, falling 14.8 to 28.9 ps late | 10.36 mW analog | 17.7 min |

The ib lines were settled from the start at every corner (`bias_settle_ns` 0) and the force came at 40.6 to 41.0 ns. The first run, for the operating point, took about 0.7 CPU minutes at ss, 1 at tt and 4.5 at ff of the transistor run CPU.

### Step runs on a copy of the logic

Every run below is `signoff sim signoff/macrostrobe.toml loop --corner C -j 1`, schematic, with the reference at the trims of the bias include, on a copy of `dll_ctrl` that adds `TAP_RESET`, `FINE_RESET` and a `slave_fine` output equal to `fine` (so the slave takes every master code), since the committed logic has none of them yet. The ss and ff runs are at commit 764cd21. The tt run is at the commit before it, whose lock search differs only in a branch that tt does not take, and it repeats an earlier tt run to the last digit. Two or three of these ran side by side with other benches on the machine. Transistor CPU is the operating-point run and the transient together.

| Corner | Lock, model | Start | Codes, model | Codes, transistors | Agreement, lock codes | Quarter error | Power | Transistor CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | tap 1, fine 39 | 44 | down one code an update to 38, then 39, 38, 39 | down to 38, one tie, then 39, 38, 37; `locked` from 275.8 ns, stop at 305.8 ns | 0%, 0 codes | 5.53 ps (rising 1.5 to 4.1, falling 1.9 to 5.5) | 12.19 mW (10.91 analog, 1.28 logic) | 20.0 min | 27.9 min |
| ss | tap 0, fine 52 | 57 | down to 51, then 52, 51, 52 | down to 50, then 51, 52, 51, 50; `locked` from 326.0 ns, stop at 356.1 ns | 0%, 1 code | 5.79 ps (rising 0.3 to 5.2, falling 2.7 to 5.8) | 8.44 mW analog | 19.3 min | 22.7 min |
| ff | tap 1, fine 48 | 53 | down to 47, then 48, 47, 48 | down to 46, then 47, 46, 47; `locked` from 305.6 ns, stop at 335.7 ns | 0%, 1 code | 4.89 ps (rising -2.0 to +1.1, falling -1.2 to +4.9) | 11.22 mW analog | 22.6 min | 27.4 min |

At every corner both runs stepped down one code an update from the start, with their first change four logic cycles after the release of reset, and agreed to the code over the whole approach (0%). The first correction went towards lock in both runs, each word carried eight decisions, ctl_clk came once every eight input cycles, and the bias lines were settled from time zero. The step run in the design review's "A step from the other side", forced after reset from the reset codes, had moved one code away first; with the codes preset at reset no word holds decisions from other codes. The model reversed at its lock code less one and then dithered over two codes, declaring lock at 255 ns at every corner. The transistors reversed one code lower than the model at ss and ff (the lock-code row's limit of one code) and at the same code at tt, where one tie held 38 for an extra logic cycle. In every locked window the codes span two values on both runs (`dither_*_codes` = 1), but at ss the transistors' codes spanned 50 to 52 over their last 13 logic cycles.

With the equal drives the slave's falling edge no longer lags. In the hold runs of CI, with the receiver driving segment 1 and the slave, the quarter error was 19.1, 31.4 and 28.6 ps at tt, ss and ff, the falling edge 11.6 to 31.6 ps late. Here it is 4.9 to 5.8 ps at every corner, with the falling edge within -1.2 to +5.8 ps and the rising edge within -2.0 to +5.2 ps. The stub logic gives the slave every master code, so these figures still carry the master's dither of one code (7.0 ps from code 51 to 52 at the ss lock).

The transistor runs took 19.3 to 22.6 CPU minutes against the budget of 20 and the limit of 30. At ff the operating-point run alone took about 4 minutes. At tt the bench's CPU includes the flow's power run for the logic.

#### Power by block at tt in those runs

| Block | Power | Plan |
|---|---|---|
| rx | 0.52 mW | 0.6 |
| five segments | 6.91 mW (1.380 to 1.383 each) | 2.8 |
| code registers | 0.19 mW | 0.8 with pd and div8 |
| pd | 0.23 mW | |
| div8 | 0.18 mW | |
| replicas, drive copies and dummy loads | 0.87 mW | 0.3 |
| obuf, samplers and route | 1.76 mW | 1.5 |
| harm | 0.12 mW | |
| iref | 0.13 mW | 0.2 |
| tap, code and trim drivers | 0.01 mW | 0.2 |
| analog in all | 10.91 mW | |
| logic (flow, activity of this run) | 1.28 mW | 1.4 |
| total (`power_mw`) | 12.19 mW | 7.8, limit 10 |

These come from the tt step run above over its locked window (275.8 to 305.8 ns), schematic. The logic's figure is the flow's for that copy of `dll_ctrl`. The segments take 63% of the analog power, because every fine stage draws its standing current whatever it does (the segment's failure notes). The replicas and drive copies are the other block well over the plan. They now include the three `segdrv` copies, their two dummy replicas and a third dummy segment input, which the equal drives need.
