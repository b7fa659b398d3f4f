# Quarter-cycle error at 800 MHz

The row holds the slave's delay against T/4 (312.5 ps) on both edges, over the locked window of the loop bench, at most 20 ps. Every figure here is from the schematic.

| Attempt | Design | Run | Figure | What is left |
|---|---|---|---|---|
| 1 | First fine stage (n tail on the fall, p tail on the rise), forward and return NANDs of different size | loop bench at tt, whole approach, xtrtol 7 run | 40.1 ps; rising edge within 6.9 ps, falling edge 33 to 40 ps late | rise minus fall of the segment (design review L1) |
| 2 | Coarse line with equal forward and return NANDs, same fine stage, reference at bring-up trims | loop bench at tt and ss, whole approach | 30.1 ps at tt, 44.1 ps at ss | the fine stage's own rise minus fall (26 to 54 ps in the segment bench) |
| 3 | Fine stage of true and complement ramps | loop bench, hold run, at tt and ss | 23.7 ps at tt, 48.8 ps at ss; at ss the rising edge is 4 to 24 ps and the falling edge 29 to 49 ps behind T/4 | rise minus fall of 4 to 13 ps a segment, and a slave-to-master difference that puts even the rising edge up to 24 ps late at ss |

The mismatch bench sees the same thing from the other side: with the ramp stage its 30 samples at tt spread by only 3.2 ps sigma, but their mean lies 19.2 ps off, which is the falling edge's systematic error. The next step is to find where the slave's rising edge loses its 4 to 24 ps against a quarter of the master. The slave segment drives the output buffer's first stage while each master segment drives the next segment's input, and the hold run's dither of one fine step (up to 8 ps at ss) adds to it.
