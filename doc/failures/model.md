# Model bench failures

## Segment tables ran past the bench time limit

The first segment deck simulated 148 code settings with a 2 ps step over 4.6 ns each, and on the shared machine it took 18 minutes, so the model bench was stopped at its 20-minute limit before the detector runs finished. We now run the input at 800 MHz for 3 ns with a 5 ps step, share the two codes that appear in both tables, and find the detector offset by bisection (ten short runs) instead of a 24-point sweep. On two codes at tt a 4 ps step came within 0.5 ps of a 2 ps step and a 10 ps step was 1 to 3 ps off, which is why we stopped at 5 ps (the 5 ps step itself was not compared).

## Output edges were paired by time

The delay was taken from an input edge to the next output edge, which is only right when the segment delay is shorter than the input period. At 800 MHz a tap 9 segment already takes 1.19 ns of the 1.25 ns period at the typical corner (run of the current seg schematic), so edges are now paired by their number, and a deck whose output starts at the other level from its input fails.

## The cocotb runner dropped our PYTHONPATH

Passing PYTHONPATH through the runner's extra environment had no effect, because the runner sets PYTHONPATH from the calling interpreter's own path. The script now adds the model directory to that path before it starts Icarus.

## Detector bracket too narrow

With an earlier pd schematic the decision was already late at a clk-minus-ref skew of -100 ps and flipped between -120 and -100 ps, so the bisection, which started from a bracket of 100 ps either side, failed. The bracket is now 300 ps either side, still well inside the false point at half a period, and nine bisection steps give about 1.2 ps. The current pd flips at 0.6 ps at tt (schematic, model bench).

## Rows still missed

These come from the blocks measured, not from the model, and are listed so the figures are on record (schematic, model bench run through signoff sim on a copy of the project with a clock-load stand-in for codereg).

| Corner | Row | Figure |
|---|---|---|
| ss | lock_time_800 | no lock. The walk crosses between (tap 0, fine 50) and (tap 1, fine 50), but tap 0 reaches only 274 ps at code 63, about 43 ps above code 50 (231 ps), against a 117 ps coarse step and the 312.5 ps needed. The fine search ends at code 63 and out_of_range rises. |
| ff | all model rows | not measured. At code 63 the segment passes no 800 MHz edge (output stays between 1.63 and 1.91 V at tap 0, 1.89 V at tap 9), so the table can't be filled. |

## The loop run's logic lines started at zero

With the reset levels held by `.ic` on the buffered lines inside the core, the loop run at tt (`make loop`, run "lines held at the operating point" in `doc/loop_runs.md`) still saw the slave delay at code 0 grow from 217 to 361 ps within 50 ns, and took a false lock at codes 29 and 28 before climbing to 44 and 45 (the slave delay peaked at 590 ps at code 26 near 100 ns). A 40 ns probe of the same deck, saving the lines, showed why: `.ic` cannot hold the lines that the XSPICE bridges drive, so `en`, `tap0`, `ti4` and `tt3` sat at 0 V at the operating point, and the logic drove nothing until its first clock edge at 0.73 ns, because the harness declared its reset with an initialiser, which is no edge. The buffered enable and trims therefore fell to 0 V for about 0.7 ns after time zero, and the reference took more than 150 ns to recover: the fine stages' bias node moved from 0.586 V to 0.445 V by 39 ns. The harness now asserts reset in an initial block, which is an edge at time zero, so the reset values reach the lines within 0.1 ns; a 30 ns probe then held the slave delay at code 0 within 216 to 220 ps. The first register write now goes with the release of reset, which brings the force 10 ns earlier.

## The slow corner stopped at the 150 MHz case

At ss the longest master reached 6.6 ns, so 1.1 times it passed the 150 MHz period and the bench refused the below-range case before it ran any lock case (design review L9). The bench now takes both range rates from its own tables at each corner. Below the range it runs at the highest whole MHz whose period exceeds 1.1 times the longest master, and above the range at the lowest whole MHz whose period lies below the shortest master (tap 0, fine 0) by 5% or more. At tt that is 178 MHz and 1345 MHz (model bench, schematic). Above the range the run must end with the flag raised or locked at T, and a lock anywhere else fails the case; both range rates and the 46% and 54% duty cases at 800 MHz and above the range now run at every corner.

## Words that held only the newest decisions

The model used to fill each word with the eight decisions up to the ctl_clk fall, all taken on the codes of the moment. The detector's shift register and the divider's `load` make the word older than that. At a `load` rise the word register takes the latch as the retiming flop saw it at the receiver-clock falls two to nine input cycles back, and the latch holds the decision of the last master edge that had arrived by then. The driver now follows each input edge through the four segments on the codes that each segment holds when the edge enters it, so a word after a code change holds decisions on the old codes, on the new ones, and from an edge that crossed the change. The unit tests hold the two-cycle age, the duty of the receiver clock and a change inside one edge to known words. With this pipeline the logic bench's drift_slowdown_after_lock case fails (locked falls during the 12% slowdown at 533 MHz), and it fails the same way with words of the newest decisions, so the pipeline is not its cause.

## The fast corner's loop deck starts with the reference off its operating point

In the whole-approach run at ff (1.89 V, -40 °C, trims 8 and 10 from the bias include, schematic) every ib line sat at 0.92 V at the operating point and wandered between 0.54 and 0.62 V through the 730 ns run, so the bench reported the bias settled only at 705 ns, after the force, and the loop did not lock. The same reference settles at 9.80 uA in the bias include's deck at that corner, and from enable in 185 ns in the iref bench.

The operating point itself was false. Its log shows that direct Newton and dynamic gmin stepping failed at ff (they succeed at tt and ss), and that true gmin stepping then ended on a point where the reference's enable inverter sat at 0.79 V with 1.89 V on its input, the receiver's inverters near mid-supply and `aon` at 2 mV. The same deck without `bypass=1` reached the right point (enable inverter at 0 V, `aon` 0.70 V, ib 0.591 V) through the same gmin steps, so device bypass lets the last step be accepted on stale device currents. Tighter reltol, vntol and abstol, a larger itl1, rshunt, gmin and the classic gmin or source stepping all gave the same false point or no point (probes of the ff loop deck, 10 ps of transient each). A `.nodeset` of every node at the right values did not help either, because Newton still fails from there with the devices' internal body nodes at zero, and a `uic` start from those values left ib at 0.70 V after 1 ns.

The loop bench now runs the deck twice. The first run solves the operating point without bypass (one 10 ps step, since a plain `op` ignores the `.ic` lines on the buffered lines) and writes every node voltage. The second run holds all of them with `.ic`, so its operating point converges in a few iterations with bypass on, and runs the transient from it. In a 4 ns probe at ff the second run's operating point took 13 s against 55 s for the false one, and ib1 stayed between 0.589 and 0.592 V. The first run costs about 4 CPU minutes at ff.

## Walk step and lock step at ss with the ramp fine stage

With the fine stage of true and complement ramps and the reference at its bring-up trims, the model bench at ss (`signoff sim ... model --corner ss`, schematic) gave a largest walk step of 0.471 T (row `walk_step`, at most 0.45) and a fine step of 8.30 ps at the 800 MHz lock (row `fine_step_at_lock`, at most 8). The earlier fine stage gave 0.355 T and 4.7 ps there. Both rows hold at tt (0.351 T, 2.34 ps) and ff (0.273 T, 5.32 ps).

The largest walk step is the one from (tap 0, fine 50) to (tap 1, fine 50), 589 ps of master against 327 to 357 ps for every later tap, so tap 0's turn-around is about 60 ps a segment shorter than the other taps' at that code. The lock step follows from the landing rule. At ss the fine delay from code 0 to the walk code 50 is about 95 ps, no more than one coarse step (93 ps at 125 °C), so the vote at (tap 1, fine 0) reads late and the search runs over codes 50 to 63 of tap 0, where it lands at 53. The plan's landing needs the fine delay up to the walk code to exceed one coarse step plus the drift room at every corner. This is the first attempt at these rows with this stage. The next is a walk code above 50 or fewer fixed DAC units, each of which moves fine_span at ss and 125 °C (3.36 now).

## Attempts at the first coarse step

Every figure in this section is from the schematic. "Segment bench" is `signoff sim signoff/macrostrobe.toml segment` at the corner named, "model bench" the same with `model`, and "probe" a copy of the segment bench's deck at ss and 125 °C, run with plain ngspice at fine code 0 to read the taps the bench skips. Tap delays are rise/fall in ps.

The step from tap 0 to tap 1 is large because tap 0 turns around in cell 0, whose turn-around NAND and return NAND are scaled up for the minimum delay, while every other tap turns around in a line cell, whose pair is about 30 ps slower at ss. Writing out the paths shows that the first two steps together hold the forward NAND of cell 0, the rin entries of cells 0 and 1, and that pair difference. The turn-around NAND of cell 1 and the turn side of its return NAND carry tap 1 alone, so their size only moves delay between the first and the second step. The sum can only come down through the forward NAND of cell 0 and the rin path, and the forward NAND loads the fine stage's output, which sets the minimum delay.

At the start, the model bench at ss gave taps of 292.3 and 439.6 ps at code 50 (step 147.3 ps, then 82 to 89 ps), `walk_step` 0.471 T and `fine_step_at_lock` 8.30 ps (tap 0, code 53). At tt it gave a first step of 110 ps against about 67 ps for the rest. The probe gave 219.4/224.8 ps at tap 0, 368.0/367.7 at tap 1 and 456.7/453.6 at tap 2. The segment bench gave a minimum delay of 224.80 ps at ss (125 °C) and these edge skews:

| Corner | −40 °C | 125 °C |
|---|---|---|
| ss | 12.71 | 5.66 |
| tt | 10.37 | 5.09 |
| ff | 5.41 | 3.94 |

| Attempt | Change | Run | Figures | Outcome |
|---|---|---|---|---|
| 1 | Return NAND of cell 0 with a second pull-down branch, rin on top over a static hin nfet, beside the turn branch over a static hinb nfet | Probe | Tap 0 229.2/232.2, tap 1 360.2/377.7, tap 2 450.0/462.6 | The off branch hangs its middle node on the output through its on top device, so tap 0 slowed by 7 to 10 ps (part of it through the bench's source, which is an output cell too) and the falling step stayed at 146 ps. Dropped. |
| 2 | Cell 1 as its own cell: turn-around NAND 3/6 µm nfet and 6 µm pfet, return NAND 3 µm rin nfet on top over 8 µm turn nfet, 6 and 8 µm pfets, no dummy | Probe | Tap 1 343.7/352.5, tap 2 456.1/462.8, tap 3 541.8/551.4 (tap 0 unchanged) | First step 124 to 128 ps, but the second grew to 110 to 112 ps, as the path sums predict. |
| 3 | Attempt 2 with the stack of cell 0 turned over, a 4 µm rin nfet on top and an 8 µm turn nfet at the bottom | Probe | Tap 0 240.8/228.0, tap 1 333.8/343.9, tap 2 445.8/453.4 | Tap 0 rose by 21 ps on the rising edge. Dropped. |
| 4 | Attempt 2 with the forward NAND of cell 0 at 2.5/5 µm nfet and 5 µm pfet its turn-around NAND cut to 2/6 µm nfet and 4.8 µm pfet, and its rin nfet at 8 µm | Probe | Tap 0 230.1/227.5, tap 1 332.8/329.0 | First step 101 to 103 ps, for 5 ps more minimum delay. Dropped. |
| 5 | Attempt 2 with the forward NAND of cell 0 at 1.75/5 µm nfet and 3.5 µm pfet, and the rin nfet and rin pfet of cell 0 at 10 µm each | Segment bench ss and tt, model bench ss | Model ss: taps 294.7 and 412.6 at code 50, steps 117.9, 113.7, then 82 to 89. `walk_step` 0.377 T, `fine_step_at_lock` 7.55 ps (tap 0, code 52). Minimum delay 222.68 (ss), edge skew 10.12/9.18 (ss), 11.94/10.05 (tt) | Both model rows met at ss, but the lock still lands on tap 0, and the edge skew grew at 125 °C because the rin path fell too slowly at taps 1 to 9. |
| 6 | Attempt 5 with the rin pfet of cell 1 at 8 µm and the rin nfet and pfet of cell 0 at 8 and 7 µm | Segment bench ss | Minimum delay 221.62, edge skew 19.42/12.01 | The rin pfets overshot. Tap 9 rose 18 ps later than it fell at −40 °C. |
| 7 | Rin pfet of cell 1 at 7 µm, rin nfet and pfet of cell 0 at 8 µm, turn pfet of cell 0 at 9 µm | Segment bench ss and tt | Minimum delay 224.91 (ss), edge skew 9.18/5.26 (ss), 6.79/4.82 (tt) | Skew no worse than at the start, but the minimum delay 0.1 ps above it. |
| 8 | Attempt 7 with the rin nfet of cell 0 at 9 µm | Segment bench ss, tt and ff, model bench ss and tt | Model ss: taps 293.4 and 414.5 at code 50, steps 121.0, 116.7, then 82 to 89. `walk_step` 0.387 T, `fine_step_at_lock` 7.50 ps (tap 0, code 52). Model tt: steps 91.2, 90.0, then 63 to 68, `walk_step` 0.292 T, `fine_step_at_lock` 3.42 ps (tap 1, code 40). Minimum delay 223.59 (ss), 188.70 (tt), 167.88 (ff), edge skew 11.73/5.32 (ss), 9.25/5.31 (tt), 5.55/4.94 (ff) | Current state. Both model rows met at ss. Edge skew is lower at ss and tt at −40 °C, but 0.2 ps higher at tt and 125 °C and 0.1 and 1.0 ps higher at ff. |

The first step at ss is now 121 ps against 147 ps, and the second 117 ps, so the excess is shared rather than removed. The lock at 800 MHz still lands on tap 0, because tap 1 at code 0 is about 338 ps in the model at ss, above the 312.5 ps a segment that the lock needs. `fine_step_at_lock` is met only because the lock code moved from 53 to 52, so it holds 0.5 ps of margin and can be lost to a small shift in the fine curve. To land on tap 1, the first step at ss must come below about 90 ps. That needs a turn-around pair in the line cells as fast as cell 0's, or a fine stage that can drive a full-size forward NAND in cell 0 without a longer minimum delay. Neither fits inside cells 0 and 1.

## The step run's deck lost its operating point to the block supplies

With every block on its own supply source, the first step-run deck failed before its first time point ("doAnalyses: out of memory", after a KLU warning that an `.ic` names an element the matrix does not hold; 60 ns probe at tt, schematic). The operating point read back from the first run held every node, the fourteen supply nets included, and an `.ic` on a node driven by a voltage source is what KLU cannot take. The `done` line of the harness failed the same way, because a bridge output with nothing else on it is no matrix node. The supply nets are now left out of the `.ic` lines as `vdd` was, and `done` carries 1 fF. A third fault followed: `stop when v(done)` found no vector while the run saved only the listed signals, so `done` is saved too.

## The lock search took code 63 for a late point

The first step run at ss stopped before its transistor run with "tap 0 still reads early at code 63" (`signoff sim` of the loop bench at ss, schematic). At ss the walk's late point is (tap 1, fine 50) and (tap 1, fine 0) reads late too, so the codes above the walk code at tap 0 are searched, as the logic does. The search took code 63 as its late end and checked it, but there the master lies past 1.5 T (4 × 476.8 ps = 1907 ps against 1875 ps), where the detector reads early by right. The logic never votes at code 63 in that search: its high bound is 64, a code above the range. The search now halves between the walk code and 64 the same way, and fails only when it ends on 64.

## The run's own stop read as a failure

The first whole step run at tt (`signoff sim` of the loop bench) ran to its end on `done` at 305.8 ns, and the bench then failed it with "ngspice run loop failed (doAnalyses)". ngspice reports a met `stop when` with the count of checks in front ("27: condition met"), and puts a space before the colon only while the count has one digit, which is all that the first short probe had shown. The log reader accepted the stop's lines only after " 1 :", so it took the pause for a failed analysis. It now takes the count with or without the space, and a unit test holds both forms. The figures of that run were read again from its own folder by the same bench code, and the next run at tt reproduced them to the last digit.

## The tables held the first edge, the loop ran settled

With the fine stage at half its standing current, the step run at ss locked four codes below the model (transistors 47 and 48 against 51 and 52, so `lock_code_agreement` failed), and in the sign-off run of CI the ff step run did not lock within its 45 minutes. The model's segment tables took the first rising edge of a 3 ns run from the operating point. We ran one segment of the table deck for 15 ns at tt (plain ngspice on the deck of the loop bench, schematic) and read every rising edge:

| Tap, code | First edge (ps) | After 10 ns (ps) | Settled (ps) |
|---|---|---|---|
| 0, 0 | 158.4 | 159.4 | 159.4 |
| 0, 20 | 179.2 | 185.5 | 185.5 |
| 3, 20 | 427.2 | 433.2 | 433.2 |
| 5, 20 | 560.4 | 566.4 | 566.4 |
| 0, 32 | 206.9 | 216.4 | 216.4 |
| 1, 38 | 315.9 | 328.3 | 328.4 |
| 0, 50 | 276.4 | 303.1 | 303.7 |
| 0, 63 | 413.4 | 508.3 | about 515 |

The operating point is not the running state of the fine stage. Each tail's gate is kicked at every edge and the charge is carried back through the `vn` diode, whose gm falls with the DAC current, so the running bias settles with a time constant of about 5 ns at the high codes and lands well away from the operating point. The settling belongs to the fine stage. It differs by 0.3 ps between taps 0, 3 and 5 at code 20.

The loop bench now runs every point of its lock search and its model window for ten input cycles and takes the settled delay, extrapolated from the last three rising edges where they still approach geometrically. The walk points keep their first edges, carried to the settled state by the settling measured at their own codes on tap 0. The model bench's whole tables do the same with the settling measured at nine codes and taken linearly between them. At tt the settled tables moved the model's lock from tap 1, code 38 to code 35, at ss from tap 0, code 51 to 48 and at ff from tap 1, code 48 to 45 (loop benches at commit "Segment tables in the settled state", schematic). The tables are still measured at 800 MHz, so the model's cases at 533 MHz carry the 800 MHz settling. The mismatch bench still takes the first edge of each run. Its figure is the difference of a sample and the nominal circuit, both on first edges.

The real fix is a fine stage whose tails do not kick, as the stop device of attempt 8 in the segment's failure notes showed. It would also end the slow settling after a code step at the high codes.

## Walk step on the extracted segment

With the extracted segment in all five places, the model bench at ss (run xmodel-ss, `signoff sim signoff/macrostrobe.toml model --corner ss -j 1` in a copy of the project whose configuration gives `seg` its layout key) gave a largest walk step of 0.452 T against the row's 0.45. The step was the climb from (tap 0, fine 25) to (tap 0, fine 50): the starved stage's delay bends up towards the walk code, so that climb moved the master by 0.452 T while the one from code 0 to code 25 moved it by 0.078 T. On the schematic at tt the same split gave 0.335 and 0.115 T. The walk's extra point moved to code 38 (`WALK_FINE_LOW`), which splits the climb into 0.28 and 0.26 T on the extracted tables at ss and 0.24 and 0.21 T on the schematic's at tt.

| Run | Segment | Corner | `walk_step` | Lock time, 533 and 800 MHz | Lock at 800 MHz |
|---|---|---|---|---|---|
| xmodel-ss, point at code 25 | extracted | ss | 0.452 T, missed | 1244, 1188 | tap 0, code 33 |
| xmodel-ss-w38, point at code 38 | extracted | ss | 0.291 T | 1244, 1148 | tap 0, code 33 |
| model-tt-l1, point at code 25 | schematic | tt | 0.335 T | 1268, 1260 | tap 1, code 36 |
| model-tt-w38, point at code 38 | schematic | tt | 0.281 T | 1268, 1260 | tap 1, code 36 |

The largest step left on the extracted tables at ss is the tap step from tap 1 to tap 2, 0.446 T at 800 MHz, which the walk takes only where the crossing lies above tap 2; tap 0's and tap 1's steps are about 35 ps a segment longer than the later taps' (136.5 and 139.5 ps against 97.1 to 105.8 ps), and on the schematic at tt the first two tap steps are also the largest (0.281 and 0.272 T against 0.185 to 0.203 T). The logic bench gave 0 failures in 29 cases with the one listed miss and the same lock cycles (1356 and 1244), and the walk fault still failed three of its cases on a copy of the project.

## Stops that ngspice dropped or reported as errors

The first deck that ended each offset run on its first load after the shift register filled paused on `stop when time > 12.5n`. From the second run on, ngspice printed "command 'stop' would set breakpoint in the past, ignored", because it sets a stop on the time as a breakpoint against the time at which the run before had paused, so those runs went to the end and their `resume` lines started fresh runs (plain ngspice on the bench's detector deck at tt). The offset still came out at 1.875 ps, which is why the warning, and not the figure, showed the fault. The deck now reads the elapsed time off a ramp source of its own (`velapsed`, 1 V a nanosecond, connected to nothing else), and a unit test holds the four stops of every run.

Two more things turned up in the same decks. A bare `>` in a control line is a redirection, so `let decision = v(w0)[...] > 0.9` wrote a file named `0.9` and left the decision at the word's level; the deck uses `gt`, and a unit test fails on a bare `>` outside a `stop` line. Under every met condition of a segment run, ngspice reported the pause with the operating point's last error message ("Too many iterations without convergence", left from the first try before gmin stepping) where it otherwise prints "pause requested". The log reader now takes the line straight after a met condition as the pause's own report, and still fails on the same message anywhere else.

## Fine step at the ss lock after the drawn sizes

The sign-off run of CI at commit a4284ad read `fine_step_at_lock` at 8.11 ps against 8 at ss, where the run at commit 677e029 had read 7.95 ps (model bench, schematic). The lock at 800 MHz is tap 0, code 48 in both. Between the two the fine stage's comp inverter and output pair and cell 0's turn-around NAND were resized for the drawn wiring, which the schematic does not carry, and the step at code 48 grew by 2%. Code 48 is high in the DAC, where the 1/I law gives the largest steps. No change was made for it here: the walk points and the lock window are to be designed again from the extracted tables once the loop's configuration simulates the extracted segment, and the row stands in `signoff/pending` until then.
