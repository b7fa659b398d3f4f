# Coarse cell layout: wiring on the chain nets

The coarse cells are drawn in two rows on a shared vdd rail, 13.3 µm tall. The forward row at the bottom holds the thermometer gate, the turn-around NAND and the forward NAND. The return row above it is drawn upside down and holds the thermometer inverter, the dummy NAND and the return NAND, mirrored because the return side runs right to left. Each row carries its part of the chain on one metal1 track in the middle of its gate band, and the thermometer nets run on metal3 beside the vdd rail.

Capacitances here come from Magic's extraction of the line of ten cells (`signoff extract` on a configuration of `seg_line`, capacitance only), summed over every capacitor on the net, to the rails and to other nets alike. Delays come from `signoff sim signoff/macrostrobe.toml segment --corner ss -j 1` in a copy of the project whose `seg` takes the extracted line in place of xc0 to xc9, with the fine stage still from the schematic.

## First layout

The first layout drew each cell in one row, 12.2 µm tall and 14.7 µm wide for cells 2 to 9. The chain nets carried six to eleven times the wiring that the schematic estimates (1 fF on a forward or return net, 0.3 fF on turn).

| Net, cells 2 to 9 | Extracted, fF | To vss and vdd | To chain nets of the other direction | To thermometer nets |
|---|---|---|---|---|
| Forward | 6.00 | 1.76 | 1.24 | 0.94 |
| Return | 6.11 | 2.18 | 1.24 | 0.71 |
| Turn | 3.38 | 1.39 | 0.87 (forward and return) | 0.81 |

Most of it sat on shapes that the circuit does not need. The forward and return nets ran on metal3 tracks 1 µm apart that crossed the whole cell, over the metal1 straps from the rails and the metal2 risers of every gate, which gave each net about 32 µm of metal3 edge and 1.2 fF of coupling to the other chain. Each input and output reached its track through a metal2 run of up to 4 µm, another 15 µm of edge. The long devices, 4.5 µm fingers in cell 0, set the frame height, so every source strap ran 3 to 5 µm from its rail beside those risers.

At ss the coarse step grew by a third, and the fine range fell below the specification's 3 coarse steps.

## Fix

Devices wider than 2 µm a finger are folded into more fingers, so that all three cells fit rows 2 µm tall. The two rows halve the cell's width, and with it the length of each chain track, which now lies over nothing but the gate band. Outputs cross the band on one local interconnect stripe, and each input's nmos and pmos pads are joined by a local interconnect riser, so a chain net has no metal above metal1. A pmos B narrower than its nmos sits against the A island, which shortens the drain strap. Turn leaves from the far end of the turn-around NAND's pfet drain stripe, climbs to the return row on metal2 and runs along the return pmos row rather than over the vdd rail, where it would pick up 0.15 fF/µm. The two vss rails are joined on metal4 at each cell's left edge, which crosses the chain tracks with the least coupling.

| Net | First layout, fF | Two rows, fF |
|---|---|---|
| Forward, fwd2 to fwd8 | 6.00 | 3.39 |
| Return, ret3 to ret8 | 6.11 | 3.75 |
| Turn, cells 2 to 9 | 3.38 | 2.54 |
| fwd1 | 5.88 | 4.10 |
| ret1, ret2 | 5.60, 6.28 | 4.57, 4.43 |
| Turn, cells 0 and 1 | 4.03, 3.92 | 3.56, 3.41 |

| Segment bench at ss | Schematic | First layout | Two rows |
|---|---|---|---|
| Coarse step, −40 and 125 °C (ps) | 87.4, 92.8 | 118.3, 123.2 | 104.7, 109.7 |
| Fine range in coarse steps, −40 and 125 °C | 4.72, 3.92 | 3.49, 2.95 | 3.94, 3.31 |
| Minimum delay, −40 and 125 °C (ps) | 197.6, 212.7 | 219.5, 231.2 | 216.4, 228.3 |
| Rise minus fall, −40 and 125 °C (ps) | 10.9, 8.3 | 16.5, 9.3 | 15.5, 7.7 |

The fine range is back above 3 coarse steps. The minimum delay hardly moved. Its path runs through cell 0's turn-around and return NANDs, whose turn and output nets are loaded mostly by cell 0's own large gates and drains and fell by only 0.47 and 0.35 fF.

## What is left

A forward net still carries 3.4 fF against 1 fF in the schematic. By Magic's area and edge coefficients, about 0.6 fF of it is the metal1 track and about 0.75 fF the field poly of the input gates, mostly the bars that join each input's fingers. The rest sits on the drains' local interconnect, the pmos drain strap and the crossings of other gates' risers.

A return net carries 0.36 fF more than a forward one, and the layout accounts for little of that. With the return NAND's turn pfet drawn at the forward NAND's 0.42 µm in a trial copy, the return net came to 3.33 fF against the forward net's 3.39 fF. The difference is the wiring around the schematic's larger turn pfet (4 µm in two fingers), a second drain stripe 2 µm long between two of its gates.

Turn still climbs about 3.4 µm between the rows and runs 2 µm along, which the one-row layout did not need, and this keeps it near 2.5 fF.
