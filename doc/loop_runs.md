# Transistor loop runs

The loop run is the whole transistor deck of `model/transistor_loop.py` (function `run_transistor_loop`): every block of `cells/` on transistors at 800 MHz, sixteen sampler loads and the route on the strobe, and `dll_ctrl` in d_cosim under Icarus, started by `force` at the lock tap and 16 fine codes below the lock code. The first two runs below were made outside sign-off with the same deck, at tt (1.8 V, 25 °C, schematic), and a header and netlist written by hand in place of the ones that sign-off writes, for 600 ns. The last three are `make loop CORNER=tt` (`signoff sim` of the loop bench at tt, schematic), started from the model's lock code at tt less 16, and stopped 27 updates after the force; the bench now stops 29 updates after it (see the last section).

| Run | Blocks | Start | CPU | Result |
|---|---|---|---|---|
| first cut | first-cut fine stage, C2MOS detector flops | tap 1, fine 34 | 48.1 min | did not hold lock; see below |
| reworked fine stage | DAC fine stage, TSPC detector flops | tap 0, fine 29 | 43.0 min | lock at code 47 and 48 from 520 ns, held to 600 ns, after a false early lock; see below |
| lines held at the operating point | as above, segment tables biased from the reference, `.ic` on every line the logic drives | tap 0, fine 26 | 35.4 min, beside two other runs | lock at 44 and 45 from 530 ns to 590 ns, after a false lock at 170 ns; `locked` = 0 because lock was not held from its first rise |
| logic reset from time zero | as above, harness asserts reset at time zero | tap 0, fine 26 | 35.9 min | lock at 44 and 45 from 460.7 ns, held to 580 ns |
| xtrtol 7 | as above, `set xtrtol=7` | tap 0, fine 26 | 25.5 min | lock at 44 and 45 from 460.7 ns, held to 580 ns |

## First cut

The fine code climbed one code every update from 34 to 50, reversed twice (50, 49, 50), declared lock, and then climbed without a reversal to 58, so lock was lost again. The slave delay, taken edge by edge from the same run, rose smoothly from 267 to 313 ps up to 360 ns and then jumped to between 349 and 735 ps, because the first-cut fine stage stopped passing 800 MHz edges once the code rose past about 50. That stage shared charge between its legs and the starved node, so its delay depended on the clock period. It was replaced by the DAC fine stage (design review row 14).

## Reworked fine stage

The code went 29, 30, 29, 30: the second vote after the force read late at code 30, where the master is about 1000 ps and should read early. Those two reversals declared lock at 110 ns, and the loss rule dropped it at 170 ns as the code climbed. The code then climbed one code an update to 48, dithered between 47 and 48, and lock rose again at 520 ns and held to the end of the run (three updates). The cause was found after the run: the logic's outputs are unknown at the operating point, so the reference enable was low there and the reference only started after time zero. A 100 ns probe of the deck showed the master line passing no edge in its first 100 ns and the detector reading late throughout. The reference therefore settled while the loop was already tracking, and in full2 that moved every delay during the first votes. The deck now holds the reference enable and the reset tap at the operating point (`.ic` on the buffered lines inside the core); a 12 ns probe then showed the bias at 0.51 to 0.57 V from time zero and the master passing edges. The whole run has not been repeated with that change. After 520 ns the slave's rising delay was 315 to 323 ps and its falling delay 355 to 366 ps, so the quarter-cycle error over both edges is 54.4 ps, and the supply power was 7.34 mW. The walk of that version of the logic had no point at fine 25; the force path does not use the walk.

## Lines held at the operating point, and the logic's reset from time zero

The segment tables of the model are now measured with the segment biased by the reference at its reset trims, and the deck puts `.ic` on every line that the logic drives. The model then locked at codes 42 and 43 at tt, so the force started at fine 26. The run still took a false lock: the code went 26 to 29, back to 28, up to 31 (lock declared at 170 ns and lost at 230 ns), then climbed to 45 and locked at 44 and 45 from 530 ns. The slave delay at code 0 grew from 217 to 361 ps in the 40 ns before the force, peaked at 590 ps near 100 ns and settled after 180 ns. The cause was the logic's lines, which sat at 0 V until the harness's first clock edge; it is written up with its fix in `doc/failures/model.md`. With the harness asserting reset at time zero, the next run climbed one code every update from 26 (force at 40.7 ns) to 45, turned at 44, and declared lock at 460.7 ns at 44 and 45, dithering between them to the end of the run. `set xtrtol=7` left that trajectory unchanged to the code.

Figures of the xtrtol 7 run over the locked window (460.7 to 580 ns): the slave's rising delay 312.7 to 319.4 ps and its falling delay 345.4 to 352.6 ps against T/4 = 312.5 ps, so the quarter-cycle error over both edges is 40.1 ps (design review L1, the falling edge); supply power 9.00 mW, analog only; agreement with the model 0% over the approach (both runs climb one code an update), and lock codes 44 and 45 against the model's 42 and 43, a difference of 2 against the project's row of 1. The loop was at lock for only six updates before the 580 ns stop, because the transistors locked two codes further than the model; the bench now allows five updates for the lock instead of three, which stops at 620 ns.

## The fast corner in CI

In the first CI sign-off run of this landing (clean clone, ff, 1.89 V, -40 °C, schematic), the model locked at tap 0, fine 54, so the force started at 38. The transistor code rose to 41, fell one code an update to 35, took a false lock at 240 ns, lost it at 300 ns and then climbed one code an update to 54 by 600 ns without a second lock, so the bench voided its figures. The first rise and fall look like the early disturbance found at tt, but at ff it has not been probed yet. In the same run the tt bench ran 620 ns, locked from 460.7 ns and held to the end, with 27.6 CPU minutes for the transistor run.

## CPU time

The first cut took 48.1 CPU minutes for 600 ns, of which about 2 minutes were ngspice's subcircuit and parameter expansion. Short runs of 40 ns with the TSPC detector measured 3.6 s of analysis a simulated nanosecond with a 10 ps step limit; a 20 ps limit took longer (more rejected steps), and trtol = 10 changed nothing. KLU cut the analysis time by a factor of three against the default sparse solver, and device bypass by another 20%. Those settings are in the deck.

XSPICE devices make ngspice cut the truncation-error tolerance trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in the log), which is why an explicit trtol changed nothing; the control variable `xtrtol` sets it back. On 30 ns probes of the deck at tt from the same start, `xtrtol=7` took 13,742 Newton iterations against 18,721 and moved the slave delays by -1.1 to +0.5 ps; `xtrtol=7` with a 20 ps step limit took 9,134 iterations but moved them by up to 6.8 ps, so the step limit stays at 10 ps. `reltol` of 1.5e-3 and 2e-3 cut the iterations by 17% and 24% and moved the delays by up to 0.7 and 1.0 ps; it stays at the default. The whole run at tt then took 25.5 CPU minutes for 580 ns (xtrtol 7 run), of which about 2 minutes are subcircuit and parameter expansion and half a minute the operating point. The same run without `xtrtol` took 35.9 minutes. Times on this machine varied by up to half between runs of the same deck, so each figure is from one run.

## Plots

`doc/lock_transient.png` is drawn by `doc/plots.py` (function `lock_transient`, which needs matplotlib) from the log of the whole-approach run at tt with three-cycle updates (earlier fine stage, in the table below), and `doc/tuning_curves.png` by the same script from the tap 0 fine table, biased from the reference, that the model bench measured at tt with the fine stage of true and complement ramps (`signoff sim` of the model bench).

## Whole approach with three-cycle updates

The logic now registers the word on ctl_clk and skips two words after each code change, so one update takes three logic cycles (30 ns at 800 MHz) instead of two, and the whole approach from 16 codes below the lock runs 23 updates after the force, about 730 ns. These runs were made with `signoff sim` of the loop bench in that form, one corner each, before the fine stage with true and complement ramps landed (schematic, reference trims from the bias include's search).

| Corner | Trims (current, TC) | Lock code, model | Result | Transistor run CPU | Bench CPU |
|---|---|---|---|---|---|
| tt | 16, 8 | tap 0, fine 47 | locked from 580.7 ns, held to the end; agreement 0%, lock codes equal; quarter error 30.1 ps (falling edge); power 9.34 mW analog plus 1.32 mW logic | 55.0 min | 69.8 min |
| ss | 27, 6 | tap 0, fine 41 | locked from 621.0 ns, held; agreement 0%, lock codes one apart; quarter error 44.1 ps; power 8.91 mW analog | 50.4 min | 60.3 min |
| ff | 8, 10 | tap 0, fine 50 | no lock: the code climbed from 34 to 35, took a false lock, fell and climbed again; `bias_settle_ns` 705, so the reference had not settled when the force came | 55.1 min | 70.2 min |

The transistor run alone took 50 to 55 CPU minutes a corner against the specification's 30, so the loop bench now uses the specification's two-run form (next section). The slowdown against the 25.5 minutes of the xtrtol 7 run comes from the larger deck: the coarse cells now carry a dummy turn-around input and a static thermometer chain, and a 40 ns probe of the deck at tt gave 172 s of analysis (4.3 s a simulated nanosecond) and 136 s of subcircuit and parameter expansion.

At ff the deck's operating point put every ib line at 0.92 V, against about 0.55 V once the reference has settled, and the lines then wandered between 0.54 and 0.62 V for the whole run. The operating point was false: with device bypass on, gmin stepping at ff ended on a point that is no solution of the circuit (`doc/failures/model.md`). The loop bench now solves the operating point in a first run without bypass and holds it with `.ic` in the run itself.

## Two-run form

The specification lets two runs stand in for the closed loop when it takes over 30 minutes a corner. The loop bench runs both at every corner and names its figures after them.

| Run | What runs | Figures |
|---|---|---|
| approach | the edge-by-edge model with the logic in Icarus, from the force 16 codes below the model's lock code for as long as the whole transistor run was (23 updates) | `approach_locked`: the codes turn and stay within one code of the lock code |
| hold | the whole transistor deck with the logic in d_cosim, forced to the model's lock code, for 3.5 updates after the force, and the model from the same force for the same time | `hold_locked` (the logic declares lock from its own two reversals and holds it), `agreement_pct` (largest code difference between the two runs as a share of the approach's 16 codes), `lock_code_difference` (over the last two logic cycles), `quarter_error_ps` on both slave edges and `power_mw`, both from one update after the force to the end |

`locked` is 1 when both runs hold lock. At tt, before the new fine stage, the hold run locked from 130.7 ns with agreement 0%, equal codes, a quarter error of 30.4 ps and 10.74 mW (9.33 analog, 1.41 logic), in 12.6 CPU minutes for the transistor run and 26.5 for the bench, of which about 5 minutes are the flow's power run at tt.

## Hold runs with the fine stage of true and complement ramps

| Corner | Lock code, model | Hold run | Quarter error | Power | Transistor run CPU | Bench CPU |
|---|---|---|---|---|---|---|
| tt | tap 1, fine 35 | 35, 36, 35, 34: holds, agreement 12.5%, codes equal at the end | 23.7 ps | 11.35 mW (9.98 analog, 1.37 logic) | 9.9 min | 21.8 min |
| ss | tap 0, fine 54 | 54, 55, 54, 53: holds, agreement 12.5%, codes equal at the end | 48.8 ps | 7.62 mW analog | 9.6 min | 18.1 min |
| ff | tap 1, fine 47 | 47, 46, 45, 44: does not hold; the force waited to 180.6 ns, but the ib lines still moved until 277.7 ns (an earlier hold run with the force at 40.6 ns: bias settled at 127.9 ns, codes two from the model) | | | 26.9 min | 37.3 min |

The ff hold run in the table had its force moved to 16 logic cycles, because the first hold run there found the ib lines settling only after 128 ns. With the later force they had not settled either, and the code fell one code an update, so the force is back at its first cycles at every corner (the harness keeps its `FORCE_STEP` parameter).

## Hold runs from an operating point solved without bypass

The deck now runs twice: one 10 ps step without device bypass to find the operating point, then the hold run with bypass, started from that point. These are `signoff sim` runs of the loop bench, one corner each, before the first coarse step was resized and the receiver's output nfet widened. The transistor run CPU includes the first run (1.7 minutes at tt, 4.5 at ff), and the machine ran about a third slower than in the table above, judged by the model tables that both benches measure.

| Corner | Lock code, model | Hold run | Quarter error | Power | Transistor run CPU | Bench CPU |
|---|---|---|---|---|---|---|
| tt | tap 1, fine 35 | 35, 36, 35, 34: holds, agreement 12.5%, codes equal at the end, ib settled from the start | 23.1 ps; rising edge within 2.8 ps, falling edge 18.5 to 24.0 ps late | 11.31 mW (9.99 analog, 1.32 logic) | 14.8 min | 29.1 min |
| ff | tap 1, fine 47 | 47, 48, 47, 46: holds, agreement 12.5%, codes equal at the end, ib settled from the start | 34.4 ps; rising edge 0.7 to 12.1 ps and falling edge 22.2 to 35.0 ps late | 9.99 mW analog | 18.0 min | 29.6 min |

## Hold runs in the sign-off run of CI

These come from the sign-off run of CI on a clean clone, with the first coarse step resized (cell 1 as its own cell) and the receiver's sharper falling clk edge, schematic at every corner. CI runs eight benches at a time, so its CPU minutes run above those of a bench alone.

| Corner | Trims (current, TC) | Lock code, model | Hold run | Quarter error | Power | Transistor run CPU |
|---|---|---|---|---|---|---|
| tt | 16, 8 | tap 1, fine 41 | 41, 42, 41, 40: holds, agreement 12.5%, codes equal at the end | 19.1 ps; rising -3.7 to +3.3 ps, falling 11.6 to 19.4 ps late | 11.47 mW (10.12 analog, 1.35 logic) | 14.1 min |
| ss | 27, 6 | tap 0, fine 53 | 53, 54, 53, 52: holds, agreement 12.5%, codes equal at the end | 31.4 ps; rising -4.2 to +14.4 ps, falling 12.8 to 31.6 ps late | 7.76 mW analog | 12.4 min |
| ff | 8, 13 | tap 1, fine 49 | 49, 50, 49, 48: holds, agreement 12.5%, codes equal at the end | 28.6 ps; rising -1.6 to +13.3 ps, falling 14.8 to 28.9 ps late | 10.36 mW analog | 17.7 min |

The ib lines were settled from the start at every corner (`bias_settle_ns` 0) and the force came at 40.6 to 41.0 ns. The first run, for the operating point, took about 0.7 CPU minutes at ss, 1 at tt and 4.5 at ff of the transistor run CPU.
