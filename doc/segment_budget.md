# Segment minimum-delay budget

At tap 0 and fine code 0 an edge crosses the fine stage and then only two NANDs of cell 0: the turn-around NAND, which takes the fine stage's output `fwd0`, and the return NAND, which drives the segment output. The specification allows 280 ps on the worse edge at the slow corner. We design for 220 ps on the schematic, with estimated wire loads and the reference's own bias, because an extracted delay line runs 10 to 25% slower and 220 ps times 1.25 is 275 ps. The same margin keeps the minimum master well below one 800 MHz period, which the walk needs to see an early point first.

## Shares

| Part | From, to | Share at ss |
|---|---|---|
| Fine stage | segment input to `fwd0` | 140 ps |
| Coarse line | `fwd0` to segment output | 80 ps |
| Segment | input to output, worse edge | 220 ps |

## Itemised at ss

The stage times below are for the earlier fine stage, with the reference at its reset trims. The fine stage of true and complement ramps that replaced it, as resized for power and matching, gives a whole segment of 197.9 ps at ss and -40 °C and 212.7 ps at 125 °C (worse edge, segment bench at its 5 ps step, reference at its bring-up trims, schematic), so the segment meets the specification's 280 ps and the plan's 220 ps with 7 ps to spare. Before the resizing it gave 223.6 ps at 125 °C with the bench's earlier 20 ps step. It has not been itemised by stage yet.


Each stage is timed between the mid-supply crossings of its input and output. "Rising" is the edge that follows a rising segment input. The run is the segment bench at ss (1.71 V, res and cap high) with the schematic of this landing; the stage times come from its own decks with the same stimulus, loads and bias, probed at the internal nodes.

| Stage | Drives | −40 °C rising | −40 °C falling | 125 °C rising | 125 °C falling |
|---|---|---|---|---|---|
| Fine, inverter A (starved pull-down) | RA | 41.5 | 39.6 | 52.7 | 37.0 |
| Fine, inverter RA | B | 59.2 | 28.5 | 49.0 | 32.0 |
| Fine, inverter B (starved pull-up) | RB | 25.7 | 108.8 | 29.7 | 76.9 |
| Fine, inverter RB | cell 0 forward and turn-around inputs | 51.3 | 43.5 | 49.0 | 54.1 |
| Fine stage | | 177.7 | 220.4 | 180.4 | 200.0 |
| Turn-around NAND, cell 0 | return NAND's turn input | 34.8 | 47.6 | 42.6 | 43.4 |
| Return NAND, cell 0 | next segment input, replica, route | 45.8 | 30.6 | 42.8 | 40.2 |
| Coarse line | | 80.6 | 78.2 | 85.4 | 83.6 |
| Segment | | 258.3 | 298.7 | 265.9 | 283.6 |

The worse edge is the falling one at both temperatures, 298.7 ps at −40 °C and 283.6 ps at 125 °C. The coarse line is within 6 ps of its share, while the fine stage is 60 to 80 ps over its own, most of it in the starved pull-up of inverter B. So the segment misses both the plan and the specification's limit at ss until the new fine stage lands. The other corners, from the same bench:

| Corner | Fine stage, rising and falling | Coarse line, rising and falling | Segment, worse edge |
|---|---|---|---|
| tt, −40 °C | 131.4, 163.3 | 64.0, 62.1 | 225.4 |
| tt, 125 °C | 140.3, 154.8 | 68.8, 67.7 | 222.5 |
| ff, −40 °C | 100.3, 123.0 | 50.5, 49.8 | 172.8 |
| ff, 125 °C | 115.3, 118.0 | 57.6, 56.9 | 174.8 |

## Loads

Every load below is in the schematic or the bench, so the figures above already carry them.

| Node | Load |
|---|---|
| Segment input | driven by a segment's output cell, the way each segment is driven in the line, with one replica and 5 fF of route beside it |
| `fwd0` | cell 0's forward NAND (1.75 µm nfet, 3.5 µm pfet) and turn-around NAND (2.5 µm nfet, 6 µm pfet), 1 fF of wire |
| `turn` of cell 0 | the return NAND's turn input (4 µm nfet, 9 µm pfet), 0.3 fF |
| Segment output | the next segment's input (`seg_input_load`, equal to the fine stage's input), one replica (`rep`), 1 fF in the cell and 5 fF of route to the next segment |

Two sensitivities help when the fine stage changes. An extra 5 fF on `fwd0` adds about 10 ps to the fine stage and 4 ps to the coarse line at ss and 125 °C, because the fine stage's last inverter is small. An extra 5 fF on the segment output adds about 4.4 ps. So a stronger last inverter in the fine stage pays for itself, and every micron of gate width at the fine stage's input costs the previous segment about 1 ps.

## Extraction

The segment is drawn (layout/seg.tcl, `make layout`), and the segment configuration judges the row on Magic's capacitance-only extraction of it. The schematic cells no longer carry estimated wire loads. In the sign-off run of the segment configuration (`signoff run signoff/segment.toml`, `segment_min` bench at its 5 ps step, extracted layout) the worse edge is the falling one at every corner:

| Corner | −40 °C rising, falling | 125 °C rising, falling |
|---|---|---|
| tt | 204.2, 212.3 | 224.9, 235.5 |
| ss | 254.2, 265.0 | 264.0, 279.4 |
| ff | 183.2, 188.6 | 201.7, 208.7 |

So the extracted segment meets the specification's 280 ps by 0.6 ps at ss and 125 °C, where the schematic with its estimated wire loads gave 212.7 ps. Extraction added 31%, more than the 10 to 25% this budget assumed. The same bench at a 2.5 ps step gave 279.2 ps, so the figure holds at its step. Most of the increase is in the fine stage. The extracted coarse line with the schematic fine stage gave 228.3 ps there (segment bench at ss in a copy of the project, coarse-cell layout notes), so the line takes about 16 ps of the 67 ps and the fine stage the rest. Its fast path carries 6.9 fF of wiring on `in` and 6.3 fF on `comp`, which the complement inverter was never sized for, and 1.9 to 2.8 fF on each ramp, tail and sense node (the fine-stage layout failure notes). The coarse cells carry 3.4 to 3.8 fF on each forward and return net and 3.6 fF on the turn net of cell 0 (the coarse-cell layout failure notes). A larger complement inverter and a shorter `comp` wire are where the margin can come from.
