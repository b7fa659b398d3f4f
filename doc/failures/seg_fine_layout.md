# Fine stage layout: failures met and fixed

The fine stage is drawn by a Magic script of its own as rows of devices, each facing a channel of metal2 tracks, with metal3 trunks between channels. Capacitances below come from Magic's extraction of the drawn cell (capacitance only, through `signoff extract` on a configuration of kind analog that lists the cell alone). Delays come from a deck of our own with plain ngspice on the kit's combined models at tt and 25 °C, with 40 ps input edges from an ideal source, 10 µA into `ibias`, 10 fF on `out` and all six code bits tied together. They compare the stage's schematic with its extracted netlist and are not bench figures.

## High-po resistor width

The kit's Magic procedures draw `sky130_fd_pr__res_high_po` only at widths of 0.35, 0.69, 1.41, 2.85 and 5.73 µm, so the schematic's 0.5 by 2 resistors between `vn` and each tail filter could not be drawn by them. We took the nearest width, 0.35 µm. At the same four squares (l = 1.4) the kit's model gives 2356 Ω against the 2038 Ω of 0.5 by 2, because the head resistance and the width correction do not scale with the squares. We kept the resistance instead: at l = 1.08 the model gives 2037.9 Ω at tt, and it stays within 0.9% of the earlier resistor at ss and ff (operating-point runs of both sizes side by side). The schematic now has w = 0.35 and l = 1.08 for `xisot` and `xisoc`, and Magic extracts the drawn body of 0.35 by 0.92 as l = 1.08.

## Dummy units in the DAC

The first array had its dummy units on the row's `vp` gate bar, with source and drain on `vdd`. Netgen kept them as devices (38 pfet groups in the layout against 37 in the schematic), since only a device whose terminals are all on one net counts as a shorted dummy. Each end island now gives its dummy a gate pad of its own on `vdd`.

## Ramp wiring

The stage's rise minus fall comes from the difference between its two ramps, so the true and complement sides are drawn as mirror images. The table gives the extracted wiring capacitance of the ramp nodes and the tail drains as the layout changed. The schematic carries 0.5 fF on each ramp node and nothing on the tails.

| Layout | rampt, rampc | tailt, tailc | What was seen |
|---|---|---|---|
| Ramp nfets and pfets in two rows, each with its own channel, joined by trunks | 9.95, 9.93 fF | 7.00, 7.04 fF | Long stubs: every device rose to a channel above the tallest device of its row. |
| Devices aligned on the edge facing their channel, nfet and pfet rows facing one channel | 6.06, 5.77 fF | | The ramps differed by 5%. `in` and `comp` each had one track, so both ramps saw the same track next to them, where each should see its own input. |
| `in` and `comp` on two tracks each, changing tracks at the centre (metal2 for `in`, metal3 for `comp`) | 5.54, 5.54 fF | 5.64, 5.64 fF | Equal, but still large. Putting 5.6 and 6.3 fF on the schematic's ramp and tail nodes moved the delay at code 63 from 472 to 728 ps. |
| One row of mirrored nfet and pfet groups under one channel, gate bars facing it | 3.39, 3.39 fF | 4.13, 4.13 fF | Every stub is short. `out` ran from one end of the row to the other (12.7 fF). |
| Output stages inward, the pull-up and the `comp` inverter in the middle | 2.83, 2.83 fF | 4.16, 4.16 fF | `senset` and `sensec` carry 5.92 and 5.93 fF, `out` 5.39 fF, `in` and `comp` 11.85 and 11.88 fF. |
| Fast path as one cluster, described below | 2.14, 2.15 fF | 3.27, 3.28 fF | Present layout. |

## Fast path spread over one long row

With every fast device in one row of about 50 µm and a channel of ten tracks above it, the extracted stage was 45 to 67% slower than its schematic. At code 0 rise minus fall moved from -9.7 to -32.1 ps. The tracks of `in` and `comp` ran the length of the row, the `vdd` and `vss` tracks ran through the channel beside the signal tracks, and every contact column carried metal1 over its whole finger. We measured the schematic's sensitivity at code 0 with 1 fF added to one node at a time. The two ramps together add 3.6 ps to rise and to fall, the two sense nodes 3.2 and 3.3 ps, `comp` nothing to rise and 2.4 ps to fall, `gate` 1.4 and 0.3 ps, `out` 1.3 and 0.8 ps and the tails nothing. The loaded `comp` alone therefore explained much of the fall.

The fast path is now one cluster, about 30 µm wide and 16 µm tall, at the top edge of the stage. Its nfets sit in a row below one channel and its pfets in a row above it, both with the gate bar toward the channel, the complement side right of the centre and the true side its mirror image. The comp inverter and the output pull-up stand at the centre, and the tails at the two outer ends, where their gates leave for the filters on metal3. Sources run away from the channel straight to the row taps, so the channel carries signals only. It has five slots, and nets whose spans do not overlap share one. The sense tracks lie between the `in` and `comp` tracks, so that the two inputs no longer run side by side where they change sides at the centre. Along a finger up to 3 µm long the contact column is li1 alone, and metal1 lands only where the column leaves the device.

| Step | rampt, rampc | tailt, tailc | senset, sensec | gate | out | in | comp |
|---|---|---|---|---|---|---|---|
| One long row (before) | 2.83, 2.83 | 4.16, 4.16 | 5.92, 5.93 | 6.30 | 5.39 | 11.85 | 11.88 |
| Cluster, channel of eight slots | 2.90, 2.90 | 4.06, 4.06 | 3.91, 3.90 | 3.14 | 3.49 | 8.22 | 7.79 |
| Five slots, shared where spans allow | 2.57, 2.57 | 3.64, 3.64 | 3.44, 3.44 | 2.91 | 3.74 | 7.77 | 7.42 |
| Sense tracks between `in` and `comp` | 2.40, 2.41 | 3.62, 3.62 | 3.67, 3.67 | 3.04 | 3.73 | 7.48 | 7.35 |
| li1 along the fingers (present) | 2.14, 2.15 | 3.27, 3.28 | 3.23, 3.23 | 2.48 | 3.03 | 7.42 | 6.86 |

All figures are extracted wiring in femtofarads. Each mirror pair agrees within 0.01 fF. Two further changes were tried and dropped. With the helper nfets next to the centre, `in` and `comp` lost 0.5 fF, but the sense nodes, `gate` and `out` gained 0.3 to 0.4 fF each. With 0.2 µm instead of 0.4 µm between devices, no slot order kept the sense tracks between the inputs, and the code-0 fall came out 1 ps slower.

| Code, input period | Schematic rise, fall | Extracted before, rise, fall | Extracted now, rise, fall |
|---|---|---|---|
| 0, 1.25 ns | 91.7, 101.4 ps | 136.7, 168.8 ps | 120.6, 143.1 ps |
| 63, 5 ns | 472.0, 476.6 ps | 684.1, 683.1 ps | 646.5, 648.3 ps |

At code 0 rise minus fall is now -22.5 ps against the schematic's -9.7 ps. The extracted stage is still 32 to 41% slower than its schematic at code 0 and 36 to 37% at code 63, and that remains open. Much of what is left belongs to the devices rather than to the routing. The tail's drain column, 7 µm long between its two gate fingers, couples 1.0 fF to `vnt`, and each short contact column next to a gate adds a few tenths of a femtofarad. The stubs still cross the channel, which is 4.2 µm from row edge to row edge. `comp` stays the largest of the fast nodes (6.86 fF), since the devices it drives lie 7 to 10 µm from the comp inverter on the complement side and its helper taps it on the true side.

The cluster's ports are on metal3 at the top edge of the cell, which is 88.98 by 88.80 µm.

| Port | x | y |
|---|---|---|
| `in` | 44.34 to 44.74 µm | 88.40 to 88.80 µm |
| `out` | 46.38 to 46.78 µm | 88.40 to 88.80 µm |
| `vdd` | 0.00 to 0.40 µm | 88.40 to 88.80 µm |
| `vss` | 88.58 to 88.98 µm | 88.40 to 88.80 µm |
