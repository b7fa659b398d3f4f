# Quarter-cycle error at 800 MHz

The row holds the slave's delay against T/4 (312.5 ps) on both edges, over the locked window of the loop bench, at most 20 ps. Every figure here is from the schematic.

| Attempt | Design | Run | Figure | What is left |
|---|---|---|---|---|
| 1 | First fine stage (n tail on the fall, p tail on the rise), forward and return NANDs of different size | loop bench at tt, whole approach, xtrtol 7 run | 40.1 ps; rising edge within 6.9 ps, falling edge 33 to 40 ps late | rise minus fall of the segment (design review L1) |
| 2 | Coarse line with equal forward and return NANDs, same fine stage, reference at bring-up trims | loop bench at tt and ss, whole approach | 30.1 ps at tt, 44.1 ps at ss | the fine stage's own rise minus fall (26 to 54 ps in the segment bench) |
| 3 | Fine stage of true and complement ramps | loop bench, hold run, at tt and ss | 23.7 ps at tt, 48.8 ps at ss; at ss the rising edge is 4 to 24 ps and the falling edge 29 to 49 ps behind T/4 | rise minus fall of 4 to 13 ps a segment, and a slave-to-master difference that puts even the rising edge up to 24 ps late at ss |
| 4 | First coarse step resized (cell 1 as its own cell), receiver's clk falling edge sharpened | loop bench, hold run, sign-off run of CI | 19.1 ps at tt, 31.4 ps at ss, 28.6 ps at ff; rising edge within -4.2 to +14.4 ps, falling edge 11.6 to 31.6 ps late | the lock's dither of one fine step at ss (tap 0, codes 52 to 54, 7.5 ps a step) and ff (codes 48 to 50), and 12 to 17 ps of the slave segment's own fall delay |
| 5 | Slave on its own code at the centre of the master's dither, every segment driven by a copy of a segment's output stage, fine stage at half its standing current, model tables settled | loop bench, step runs at tt, ss and ff (loop-run notes, step runs) | 8.53 ps at tt, 10.32 ps at ss, 12.86 ps at ff; rising edge 4.6 to 7.0 ps, falling edge 8.1 to 12.9 ps late | met; the falling edge's lag is the segment's rise minus fall at 800 MHz (row edge_skew) |

The slave's rising edge at ss was the dither. The slave follows the fine code, which dithers over three codes in lock, and at ss the lock lands on tap 0 at code 53, where a step is 7.5 ps, so the rising edge alone spans 19 ps. The falling edge was softer than the segment bench's, because the slave takes its input from the receiver and not from a segment's output cell (receiver notes, under the falling clk edge). With the sharper falling clk edge and the resized first coarse step, the falling error at tt fell from 18.5 to 24.0 ps to 11.6 to 19.4 ps (hold runs in the loop-run notes and the sign-off run of CI).

The mismatch bench sees the same thing from the other side. Driven through the receiver, its 30 samples at tt gave a rising-edge error of -4.2 ps mean and 2.8 ps sigma and a falling-edge error of 4.4 ps mean and 4.2 ps sigma (sign-off run of CI), so each edge alone came to 12.7 and 17.1 ps at three sigma, and the worse edge of each sample, with its sign, 23.0 ps. That figure mixed the two edges' systematic offsets into one spread. The row now holds the mismatch part alone, each sample's error less the same bench's error with mismatch switched off, and the bench drives every segment through a copy of a segment's output stage at 800 MHz (mismatch notes). With the fine stage resized for power and matching, 30 samples at tt give a mismatch part of -1.19 ps mean and 4.89 ps sigma, 15.84 ps at three sigma against 15, where the earlier definition gives 27.4 ps on the same seeds. With the fine stage's bias mirror lengthened to L = 12 the same bench gives 0.45 ps mean and 4.79 ps sigma, 14.82 ps at three sigma, met by 0.18 ps (run mm-20-l12, mismatch notes, attempt 3). The bench's nominal circuit puts the slave's falling edge 16.2 ps and its rising edge 4.6 ps past a quarter of the master, and that systematic part stays with this row. The earlier fine stage in the same bench gives 7.2 and 2.9 ps (nominal circuit, run mm-old), so the resized stage puts the falling edge about 9 ps later at tt. The cause is the tails' kick at 800 MHz (fine-stage notes, under the kick at 800 MHz). In the loop bench's step runs on the resized stage the falling edge lies 8 to 13 ps past T/4 (attempt 5).

The row is met since attempt 5. The slave no longer moves with the master's dither, and with equal drives the falling edge lags the rising one by about 4 ps, the segment's own rise minus fall at 800 MHz. What is left for margin is that rise minus fall (row edge_skew).
