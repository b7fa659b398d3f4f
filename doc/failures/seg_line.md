# Coarse line and segment bench: failures

Every figure here is from the schematic. "Segment bench" means `signoff sim signoff/macrostrobe.toml segment` at the corner named, both temperature ends in one call, and "segment configuration" the same for `signoff/segment.toml`. "Probe" means a deck in the design folder with the same loads as the bench, run with plain ngspice on the kit's combined models. Every run has the reference cell at its reset trims (current 16, TC 8) on the segment's bias, as bring-up would leave it.

## Minimum delay at ss

The specification's limit is 280 ps on the worse edge at tap 0, fine 0. Our plan is 220 ps on the schematic, so that a 10 to 25% slowdown on extraction still meets it. Of the 220 ps the coarse line has about 80 ps (fine stage output to segment output) and the fine stage about 140 ps.

| Attempt | Line | Run | Worse edge at ss (−40 °C, 125 °C) | Coarse part | Outcome |
|---|---|---|---|---|---|
| 0 | Old line: forward and return NANDs of different size, switching input on top, turn-around NAND 0.84/1.0 | Probe, reference bias, kit clock buffer as the source, next segment as load, no route capacitance | 321.0 ps at 125 °C | 132 to 138 ps | Two NAND stages at tap 0 drive 20 fF of segment input, replica and wiring from a 1.5/2.5 gate, and the turn-around NAND that feeds it is smaller still. |
| 1 | New unit cells (nfet 1.0, pfet 2.0, static input twice as wide), cell 0 with a return NAND four times larger and turn on the output side of its stack | Probe as above | 278.8 to 288 ps at 125 °C over five sizings of cell 0 | 77 to 92 ps | The coarse part fell by 45 ps. Larger turn-around NANDs in cell 0 shorten the coarse part but load the fine stage's output, which gave back 3 to 10 ps in the fine part, so the sum has a flat optimum near a turn-around NAND of 2.0 to 2.5 µm nfet. |
| 2 | Unit cells doubled (nfet 2.0, pfet 4.0), the bench's final form: the source is the output cell of a segment at tap 0, every segment node carries 5 fF of route | Segment bench, ss | 305.35, 292.89 ps | 88 and 95 ps | The realistic source edge and the route capacitance cost 6 to 9 ps against attempt 1. |
| 3 | Devices of 2 µm and more folded in two, output on the shared drain | Segment bench, ss | 299.73, 284.59 ps | 78 and 84 ps (falling input) | Folding halves the drain capacitance on every output, which saved 6 ps in the coarse part and 1 to 3 ps in the fine part, whose output load fell too. |
| 4 | Attempt 3 with the line's turn-around pfet at 1.98 µm and cell 0's rin pfet at 8 µm, tuned for rise minus fall | Segment bench, ss | 298.68, 283.64 ps | 78.2 and 83.6 ps (falling input) | Current state. |

The segment configuration gives 299.88 ps at ss and −40 °C and 283.92 ps at 125 °C for attempt 4. Its kit clock buffer is the kit's extraction, which moves its edge slightly, but the segment now takes its edge from a segment output cell, so the two configurations agree within 1.2 ps (they differed by 3 ps before).

The limit is still missed, and the itemised budget in the segment budget note shows where: the fine stage takes 200 to 220 ps at ss on the falling input, against its 140 ps share, while the coarse line is within 4 ps of its own share. Its starved pull-up (inverter B) alone takes 77 to 109 ps on that edge. The fine stage is being replaced by one with true and complement n-starved paths recombined by a latch, which must bring its part to about 140 ps for the plan's 220 ps to hold.

## Coarse step

The plan asks for at most 70 ps at ss and about 45 ps at tt. The segment bench gives 88 to 94 ps at ss, 69 to 76 ps at tt and 57 to 64 ps at ff (attempt 4). The old line measured 102 to 110 ps at ss.

| Attempt | What was tried | Figure | Cause |
|---|---|---|---|
| 1 | Chain of NAND2 stages, each loaded by one input of the next, 1 fF of wire a node (probe, ss, 125 °C) | 50.3 ps a stage at nfet 1.0 and pfet 1.5 | A NAND2 in this kit at ss needs 40 to 50 ps even at a fanout of one, so two of them exceed 70 ps. |
| 2 | Static input at the bottom of the stack and twice as wide, its pfet at minimum width | 41.3 ps a stage (probe) | The static nfet carries current without loading the switching node. The edge entering at the bottom instead was 30% slower, so the switching input stays on top. |
| 3 | The same at twice the width | 35.9 ps a stage (probe) | The fixed wire capacitance weighs less. |
| 4 | Line cells at twice the width, small turn-around NAND (segment bench, ss) | 91.5 to 97.6 ps | The forward output also carries the turn-around NAND's input and the return output its dummy, a fanout of about 1.5. |
| 5 | Folded devices (segment bench, ss) | 87.8 to 93.8 ps | Current state. |

We see no way to two NAND delays of 35 ps at ss in this kit with the edge passing through a stacked pull-down. The step stays within what the walk allows (four steps at ss are 375 ps against 0.45 of the 800 MHz period, 562 ps), and the fine range covers 3.8 to 7.3 coarse steps of its own corner.

## Rise minus fall in the coarse line

Taken from the fine stage's output to the segment output at code 0, so that the fine stage's own skew is left out (probes of the bench's decks, attempt 4).

| Corner | Tap 0 | Tap 1 | Tap 2 | Tap 9 |
|---|---|---|---|---|
| ss, −40 °C | +2.3 | +0.2 | −4.0 | −2.5 |
| ss, 125 °C | +1.8 | +6.2 | +10.1 | +3.3 |
| tt, −40 °C | +1.9 | +0.3 | 0.0 | −6.4 |
| tt, 125 °C | +1.1 | +4.2 | +8.8 | +4.5 |
| ff, −40 °C | +0.7 | −2.5 | +0.7 | −2.3 |
| ff, 125 °C | +0.7 | +2.1 | +4.2 | −1.5 |

In the old line the figure grew by about 16 ps a tap. Now every forward and return NAND pair cancels, so what is left comes from the cells that the edge passes only once: the selected cell's turn-around NAND and the return NAND entered from turn, which alternate in sign with the tap, and the output cell, entered from turn at tap 0 and from rin at every other tap. Both were first 20 to 30 ps, because a slow edge on a gate lets the lvt pull-down start well before the plain pfet pull-up does. The turn-around pull-down was widened against the first and cell 0's rin pfet sized against the second. The spread over temperature, about 10 ps between −40 and 125 °C at even taps, is what remains, since the two paths into cell 0 are different kinds of stage.

At fine codes 50 and 63 the coarse part on the falling input grows by 6 to 25 ps (78 to 105 ps at ss, −40 °C), because the fine stage's output then falls slowly and the turn-around NAND answers a slow edge late. The coarse line cannot correct that. The fine stage's output edge must not depend on the code.

## Bench

The previous bench ran all 128 codes at taps 0 and 9, took about 3 CPU minutes a point and averaged rise and fall. It now runs 14 points (taps 0 and 9 at codes 0, 31, 32, 49, 50, 62 and 63) in 34 to 40 CPU seconds a point and holds every row on the worse edge. Its bias comes from the reference through the shared bias include. The source was a kit clock buffer, whose sharper edge made the fine stage 3 to 6 ps faster than it is in the line, so the segment under test is now driven by a segment output cell loaded like a segment output.
