# dll_ctrl failures

## Fixed

**Loss rule too narrow.** Loss was detected with `run_length == 3`, while the run counter saturates at 4. In the present sequence lock is declared only on a reversal, which sets the count to 1, so the compare did hold. A counter that is not reset on a reversal would have sat at 4 and never signalled a loss. The compare is now `run_length >= 3`. A copy of the RTL with loss after five steps passed the first loss case, so that case now also checks that `locked` falls exactly at the fourth step in one direction.

**Fine search flag checked on the wrong record.** The first version of the fine search limit case looked at the first record at code 63. That record is the search's own last midpoint, one logic cycle before the flag can rise, so the case failed on a correct design. The case now checks that the first flagged record is at tap 1, code 63.

**Model not found under cocotb.** The cocotb runner replaces `PYTHONPATH` with its own `sys.path`, so the testbench could not import the model and the simulation stopped without a results file. The bench exited with an error as intended. The runner script now adds `tb/` and `model/` to `sys.path` before it starts the simulator, and it deletes any old results file first so that a crash is never read as a pass.

**Icarus warnings on part-selects.** Icarus reported constant part-selects inside `always_comb` (`middle[5:0]`) as not fully supported. The midpoint and bound are now cast into 6-bit variables.

**Triple next state replaced by a registered vote.** The first closed loop met setup on the late word only by computing every register's next value for each vote outcome and selecting with the vote at the end (1,439 cells, 3.72 mW in the flow's report at 100 MHz with its default activity). The majority of the word is now taken in the half cycle the word leaves and registered on the capture edge, and the sequencer reads it from those two flops one cycle later. That makes every vote one cycle older, so two words are skipped after each code change: the last word at the old code and the first at the new one. With one skipped word each vote would read the previous point. An update now takes three logic cycles instead of two.

| Quantity | Triple next state | Registered vote | Source |
|---|---|---|---|
| Routed cells | 1439 | 868 | `python3 flow/run_flow.py` |
| Lock from reset, 533 MHz | 1132 input cycles | 1348 | logic bench `lock_533`, plan tables |
| Lock from reset, 800 MHz | 1108 input cycles | 1236 | logic bench `lock_800`, plan tables |
| Worst-case count from the sequence | 1304 input cycles | 1496 | 64 + 51 + 14 × 3 + 3 + 6 × 3 + 3 × 3 logic cycles |
| Transistor loop run from 16 codes away | 620 ns | about 910 ns | (16 + 5 + 8) updates of 20 or 30 ns, plus the 40 ns force |

The old lock figures come from the previous RTL run against the same model and tables outside the project. The loop run's length is set by the model's own update time, which still counts two logic cycles an update and must count three. The first tt loop run took 25.5 CPU minutes for 580 ns, so 910 ns would take about 40 minutes by scaling, over the specification's 30. That run has not been made with this logic.

**Walk case expected the wrong tap.** After the landing vote was added, `walk_takes_first_late_after_early` first expected the search at tap 3, the forced late point. On the model (3, 0) reads late, because the true crossing lies at tap 2 code 41, so the landing vote rightly sends the search to tap 2 above the walk code and tracking brings it down. The case now checks the landing vote at (3, 0) and then tap 2 alone.

**Loss-of-lock case lost its premise.** The loss case dropped the coarse delay by 40% and required that `locked` never rose again, since no crossing was in reach of the old lock at tap 1. The lock now lands at tap 2, where the same drop leaves the crossing at codes 62 and 63, so the logic relocked there, which is right. A first change to a 50% drop put the lock code below T/2, where late is the right answer, and `locked` fell while stepping down at code 37. The case now sizes the drop from the model's tables, midway between the factor that puts the lock code at T/2 and the one that puts code 63 at T, and asserts that range is not empty.

**Stale decisions after a code change (design review C14).** Forced five codes above the lock, the transistor loop's first update moved one code away from lock, while the model's moved towards it. The vote after a change read a word that still held decisions made before the segments had taken the new code, and the model counted that word as mostly new.

We counted the latency on the circuit with a short transistor run at tt (1.8 V, 25 °C, schematic, 800 MHz), made outside the project's benches: the receiver through 50 Ω, the divider, the four master segments at tap 1 on their own code registers with their replicas and loads, the slave register's clock load, the detector with its reference replica, the reference at its reset trims, and six kit flops on the logic's clock tree standing in for the fine register of `dll_ctrl`, their outputs through the core's kit buffers. The fine code stepped from 0 to 46 (early to late, like the force from the reset codes) and then from 46 to 36 (late to early). The run took 8.1 CPU minutes for 100 ns.

Call R0 the ctl_clk rise at which `dll_ctrl` changes `fine`, and F0, F1, F2 the ctl_clk falls that follow. The code registers put the new code out at F0, 0.92 ns after the receiver edge on which `load` rises (ctl_clk falls 0.6 ns after that edge and the register adds 0.3 ns). The word register loads on that same edge, with the decisions latched at the retiming falls 2 to 9 cycles before it, as the model has it.

| Word | 0 to 46 | 46 to 36 | Decisions it holds |
|---|---|---|---|
| loaded at F0 | 00000000 | 11111111 | all on the old code |
| loaded at F1 | 00000111 | 11110000 | two on the old code, the edge in flight (it passed every segment on the old code), two edges on the new code with the segments still moving, three settled |
| loaded at F2 | 11111111 | 00000000 | all on the new code, settled |

Words are written w7 to w0, so the newest decision is on the right. The segments do not take a new code at once. After the 46-code step the master had moved 24, 65, 86 and 95% of its 294 ps at the first four edges that crossed it, and after the 10-code step back 55, 85 and 95%.

With two words skipped the vote at R3 read the word loaded at F1, registered at R2. After the step up that word was five early against three late, so the vote stepped the wrong way, as the loop run did. After the step down it was a tie and the code held for a vote. The first word made wholly on the new code is the one loaded at F2, which the registered vote reads at R4, so `dll_ctrl` now skips three words after every code change, the force included, and an update takes four logic cycles. Shortening the path instead would need the code registers to take the code on the ctl_clk rise, the edge on which `dll_ctrl` changes it.

The model's word pipeline now moves a segment to a new code 1.3 ns after the edge on which `load` rises, with a time constant of 1.5 ns. Both figures are fitted to the run above. The model then gives the same words as the circuit for both steps. Closed around the logic with two skipped words, that model also steps from 46 to 47 when forced five codes above the lock at 41 on the plan tables, and dithers over three codes (40, 41 and 42) at 800 MHz. That matches the loop run and the lock dither of design review C4. With three skipped words the first update moves towards lock from above and below, and tracking dithers over two codes. The model bench now prints the span of the master's and the slave's codes from the lock on (`dither_codes_800`, `slave_codes_800`). At ss it gave two master codes and one slave code at both rates (model bench at ss, schematic tables). The case `first_update_after_force_towards_lock` checks that on the model, and `skipped_words_hold_the_old_sign` replaces the two words that hold old decisions by words of the old code's sign. A copy of the RTL with two skipped words fails both of them, `votes_ties_and_skips`, `lock_800`, `force_while_tracking` and `tracking_steady`.

The update length lives in one place, `UPDATE_CYCLES` in the model's driver (4), and a unit test holds it to `SKIP_WORDS` + 1 in the RTL.

| Quantity | Two skipped words | Three skipped words | Source |
|---|---|---|---|
| Logic cycles an update | 3 | 4 | RTL |
| Lock from reset, 533 MHz, plan tables | 1348 input cycles | 1492 | logic bench `lock_533` |
| Lock from reset, 800 MHz, plan tables | 1236 | 1340 | logic bench `lock_800` |
| Lock from reset, 533 MHz, model at tt, ss, ff | | 1404, 1396, 1460 | model bench (`signoff sim ... model`), schematic tables |
| Lock from reset, 800 MHz, model at tt, ss, ff | | 1308, 1300, 1340 | model bench, schematic tables |
| Worst-case count from the sequence | 1496 input cycles | 1688 | 64 + 51 + 14 × 4 + 4 + 6 × 4 + 3 × 4 logic cycles |
| Hold run of the loop bench, 3.5 updates | 105 ns | 140 ns | 3.5 updates of 30 or 40 ns at 800 MHz |
| Step run from five codes above the lock, about ten updates | about 300 ns | about 400 ns | at 4 to 4.5 CPU s a simulated ns, 20 to 22 against 27 to 30 CPU minutes a corner |
| Routed cells | 867 | 1084 | `python3 flow/run_flow.py` on each RTL, same flow settings |
| Setup slack, slow corner | 1.155 ns | 1.028 ns | same runs |
| Logic power, 100 MHz, tracking activity | 1.02 mW | 1.05 mW | same runs, with the switching also set behind the flow's buffers |

The model bench figures before the change were 1276 and 1204 at ss and 1324 and 1236 at ff (533 and 800 MHz). The cells and power include the slave code below, which was added in the same change. Both flow runs place pins off the die's right edge and set the tracking case's switching on the pins behind the flow's buffers (see the logic flow failure notes), so they compare like with like. The longer step run is the main cost. It stays over the 20-minute budget of a loop run unless the deck's own cost comes down (design review C12). With the codes preset at reset the force needs no code step, and the run can stop one update after `locked` rises.

**Slave code (design review C4, C9).** The slave segment took the master's code, so it followed every step of the master's dither (18.6 ps on its rising edge at ss), and from reset it would have started far from the master. `dll_ctrl` now has its own output `slave_fine`, loaded with the master's code where the fine search ends and on force. In tracking the slave steps one code towards the master in the same cycle as a master step that would leave them two codes apart, and also whenever the two stand more than one code apart. The two registers therefore never stand more than one code apart in tracking, and a three-code dither leaves the slave still at its centre. Reset sets both codes. Where the walk or tracking raises the flag, the slave takes the master's code, so a clamped master leaves the strobe at the same end. `locked` is cleared whenever the two stand more than one code apart. The logic cases for it run from reset on the slow corner's tables, kept with the test inputs from a model bench run at ss (lock at tap 0, code 52, slave 53 when `locked` rose at input cycle 1300), under a forced three-code dither, under a forced drift of six codes up and twelve down, and through a force, a flag and a reset. Copies of the RTL without the slave's step, without its load on force, and without its load at either flag each fail at least one of these cases.

The first version compared the slave with the master's next code and loaded it from that code after the sequencer's case statement. Synthesis then built the slave's input from the whole next-code logic, and the routed logic grew from 868 to 1247 cells (`make flow`, setup slack 0.706 ns at the slow corner, 1.27 mW with the flow's earlier activity annotation). The compares now use the two registers alone, and each load takes the value that its own branch gives the master.

**Word load one input cycle after the rise (design review L12).** An update took four logic cycles: after each code change three words were skipped, and the sequencer read the registered vote one cycle after the first clean word. The loop's step runs are the largest share of CI's CPU time, and their length is set by the update (the notes on CI time). The word register now loads one input cycle after the ctl_clk rise instead of on its fall: `div8` decodes count 7 with a NAND and an inverter (two gates of hold margin from q1, which moves on the retiming edge) and retimes it, so `load` is high during count 6. The word then stands seven input cycles before the rise that reads it, and the logic takes its majority straight into the sequencer with no register. A word is passed to the count only in the cycles whose vote is read (`listen`), and two words are skipped after each code change, one more after the trim step for the harmonic check's synchroniser.

Counted from the input edge F on which ctl_clk falls and the code registers switch, the fine stage settles by about F + 2 (design review row 42). The word loaded at F + 5 holds decisions of edges F − 4 to F + 3 and is skipped; the one loaded at F + 13 holds F + 4 to F + 11, all on the new codes, two edges after the settling, and the vote at F + 20 reads it. The model's word pipeline follows the new phases (`LOAD_PHASE` 1, `CODE_PHASE` 4, `UPDATE_CYCLES` 3), and its unit test places the first voted word at F + 13 with the stale and mixed words before it.

| Quantity | Registered vote, three skipped words | Vote from the word, two skipped words | Source |
|---|---|---|---|
| Logic cycles an update | 4 | 3 | RTL |
| Lock from reset, 533 MHz, plan tables | 1492 input cycles | 1356 | logic bench `lock_533` |
| Lock from reset, 800 MHz, plan tables | 1340 | 1244 | logic bench `lock_800` |
| Lock from reset, model at tt, 533 and 800 MHz | 1372, 1364 | 1268, 1260 | model bench at tt (runs model-tt-head and model-tt-l1), schematic |
| Worst-case count from the sequence | 1688 | 1504 | 64 + 51 + 14 × 3 + 1 + 3 + 6 × 3 + 3 × 3 logic cycles, × 8 |
| Word gap at 800 and 533 MHz, tt | 5.1 ns (crossings 5.1 to 5.4) | 9.08 and 13.46 ns (crossings 8.90 to 9.17 at 800 MHz) | wordgap bench, schematic (runs wordgap-tt-l1, wg-ss_cold, wg-ff_hot_low, wg-ss_passives_low, wg-ff_passives_high) |
| Detector offset, tt | 1.2 ps | 1.2 ps | same run |
| div8 power, tt | | 200 µW | same run |
| Step run of the loop at tt: `locked` from, stop | 345.8 ns, 385.8 ns | 235.8 ns, 265.9 ns | loop bench (runs loop4-tt, ss and ff), schematic |
| Transistor CPU of the step runs, tt, ss, ff | 22.5, 23.7, 33.4 min | 20.3, 21.1, 29.4 min | same runs; the sign-off run of CI at commit 8feac3d before |
| Routed cells, setup slack slow, hold slack fast | 1084, 1.028 ns, 0.162 ns | 1165, 0.557 ns, 0.147 ns | `python3 flow/run_flow.py` |
| Logic power, tracking case | 1.05 mW | 1.26 mW | same runs |
| Logic power, tt step run's switching | 1.05 mW (step run at commit 72c2c65) | 1.30 mW (run loop4-tt) | flow with `--power-vcd` of each run's dump |

The first try kept the load on the ctl_clk fall and took the vote straight from the word. The word then arrived half a logic period before the rise that reads it, and the flow's slow corner gave −1.684 ns of setup slack, so the load had to move. The loop at every corner locked with the model and the transistors on the same code in every logic cycle, and the lock codes at most one apart (the loop-run notes, step runs with three-cycle updates). The logic's power rose by 0.24 mW, because the vote's count now feeds the sequencer's next-state logic within a cycle and the flow carries switching probabilities through it (the logic flow failure notes). In the tt step run the macro takes 10.37 mW (9.07 analog and 1.30 logic), on a row that stays pending (the notes on power).

## Open

**Slow drift at 533 MHz after a lock at the upper tap.** `drift_slowdown_after_lock` fails. The plan's landing puts the 533 MHz lock at tap 5, code 49 on the plan tables, where the fine range below the lock is 53 ps a segment. The case grows the coarse delay by 12% over 3 µs, which needs 57 ps at tap 5, more than the plan's drift room of 5% of the unstarved delay. On the way down the fine steps shrink to about 1.2 ps a segment near code 33, while the drift moves the master by 3.4 ps in one 45 ns update, so four updates in one direction come at 5606 ns (code 35) and `locked` falls. The fine code reaches 0 at 7407 ns and the flag rises. The old landing kept the lock at tap 4, code 57, with 99 ps of room and larger steps. Passing this case needs a larger room below the lock at 533 MHz (a different walk code, or a landing rule that looks at room), which is a change of plan and not made here.

These figures come from the logic bench with three-cycle updates. With four-cycle updates the case still fails, on `locked` falling after the lock at 533 MHz. The logic bench reports it as its one listed miss, with no other failure in 29 cases (`make logic`).

## The walk fault's patch went stale

In the sign-off run of CI before the settled tables, the planted walk fault ended as an error, not as a caught fault: its patch no longer applied to `dll_ctrl` ("1 out of 1 hunk FAILED"), because the slave's code had added a line beside the hunk and moved it by 26 lines. The patch was made again from the logic as it stands. On a copy of the project it applies cleanly and the logic bench then fails three cases (`lock_533`, `no_crossing_150`, `walk_takes_first_late_after_early`). In the next sign-off run of CI all four faults were caught.
