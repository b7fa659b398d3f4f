# Power at 800 MHz

The specification holds the whole macro at 10 mW at the typical corner, 800 MHz, with sixteen samplers and 200 fF of route. The plan's budget adds up to 7.8 mW. The loop bench reads each block's average supply power from its own source over the locked window of the step run, and adds the logic's power from the flow, which times the routed logic with the switching of the same run (`power_mw`). Every figure here is from the schematic.

## Attempts

| Attempt | Design | Run | Figure | What is left |
|---|---|---|---|---|
| 1 | Fine stage of true and complement ramps with a 2 µA DAC unit, receiver driving segment 1 and the slave | loop bench, hold run, sign-off run of CI | 11.47 mW (10.12 analog, 1.35 logic) | every fine stage draws about 365 µA whatever it does |
| 2 | Segment 1, the slave and the reference path on `segdrv` drives, slave on its own code register | loop bench, step run at tt (loop-run notes, first step runs) | 12.19 mW (10.91 analog, 1.28 logic) | the five segments 6.91 mW, the replicas and drive copies 0.87 mW |
| 3 | Fine stage at half its standing current: 1 µA DAC unit, halved ramp devices, tails at 3.5 times the DAC current | loop bench, step run at tt, schematic (loop-run notes, settled tables) | 10.23 mW (9.18 analog, 1.05 logic) | each segment 1.03 mW, of which the two tails take about half |

The third attempt misses by 0.23 mW, and by 0.26 mW (10.26 mW) in the sign-off run of CI at commit 06537f8, after the fine stage's bias mirror was lengthened for matching. Its blocks are in the README's power table. Each tail carries 3.5 times the DAC current at every moment, through its ramp or through its steering pfet, because a ramp lasts only 50 to 300 ps of each 625 ps half period. At the tt lock (code 35, 40 µA from the DAC) that is about 0.5 mW a segment. A tail that flows only while its ramp runs, as the stop device of the segment's attempt 8 showed, would take most of it away. The off legs of the DAC also run into the dump, 35 µA a segment at code 35, which keeps each leg's drain at its level for a clean code step.

Two later changes moved the figure without being attempts at it. The segment's schematic lost its estimated wire loads once the segment was drawn, and the word load moved one input cycle after the ctl_clk rise with the vote taken straight from the word (the `dll_ctrl` failure notes). The tt step run after both (run loop4-tt, schematic) gives 9.07 mW analog, with 1.00 mW in each segment, and the flow gives the logic 1.30 mW with that run's switching, so the macro takes 10.37 mW. The logic's share rose by 0.24 mW with the vote's count in front of the sequencer.
