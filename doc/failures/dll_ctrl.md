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

## Open

**Slow drift at 533 MHz after a lock at the upper tap.** `drift_slowdown_after_lock` fails. The plan's landing puts the 533 MHz lock at tap 5, code 49 on the plan tables, where the fine range below the lock is 53 ps a segment. The case grows the coarse delay by 12% over 3 µs, which needs 57 ps at tap 5, more than the plan's drift room of 5% of the unstarved delay. On the way down the fine steps shrink to about 1.2 ps a segment near code 33, while the drift moves the master by 3.4 ps in one 45 ns update, so four updates in one direction come at 5606 ns (code 35) and `locked` falls. The fine code reaches 0 at 7407 ns and the flag rises. The old landing kept the lock at tap 4, code 57, with 99 ps of room and larger steps. Passing this case needs a larger room below the lock at 533 MHz (a different walk code, or a landing rule that looks at room), which is a change of plan and not made here.

The logic bench reports 1 failure in 23 cases (`signoff sim ... logic`, run logic_sim1).
