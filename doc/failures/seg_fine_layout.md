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
| Fast path as one cluster, described below | 1.91, 1.92 fF | 2.50, 2.50 fF | Present layout. |

## Fast path spread over one long row

With every fast device in one row of about 50 µm and a channel of ten tracks above it, the extracted stage was 45 to 67% slower than its schematic, and at code 0 rise minus fall moved from -9.7 to -32.1 ps. The tracks of `in` and `comp` ran the length of the row, the `vdd` and `vss` tracks ran through the channel beside the signal tracks, and every contact column carried metal1 over its whole finger. We measured the schematic's sensitivity at code 0 with 1 fF added to one node at a time. The two ramps together add 3.6 ps to rise and to fall, the two sense nodes 3.2 and 3.3 ps, `comp` nothing to rise and 2.4 ps to fall, `gate` 1.4 and 0.3 ps, `out` 1.3 and 0.8 ps and the tails nothing. At code 0 the extracted netlist with all wiring capacitance removed gave 89.1 and 99.5 ps, slightly faster than the schematic with its 0.5 fF ramp estimates, so the whole slowdown is wiring.

The fast path is now one cluster, about 30 µm wide and 16 µm tall, at the top edge of the stage. Its nfets sit in a row below one channel and its pfets in a row above it, both with the gate bar toward the channel, the complement side right of the centre and the true side its mirror image. The comp inverter and the output pull-up stand at the centre, and the tails at the two outer ends, where their gates leave for the filters on metal3. Sources run away from the channel straight to the row taps, so the channel carries signals only. It has five slots, and nets whose spans do not overlap share one. The `gate` and tail filter tracks lie between the `in` and `comp` tracks, so that the two inputs do not run side by side where they change sides at the centre, and the tail filter tracks also separate the tail tracks from the inputs. A contact column is li1 along its finger, and metal1 lands only where the column leaves the device. Where a gate pad stands beside a drain of its own net, a short piece of metal1 joins them in the zone of the gate bars, so that only one of the two crosses the channel.

| Step | rampt, rampc | tailt, tailc | senset, sensec | gate | out | in | comp |
|---|---|---|---|---|---|---|---|
| One long row (before) | 2.83, 2.83 | 4.16, 4.16 | 5.92, 5.93 | 6.30 | 5.39 | 11.85 | 11.88 |
| Cluster, channel of eight slots | 2.90, 2.90 | 4.06, 4.06 | 3.91, 3.90 | 3.14 | 3.49 | 8.22 | 7.79 |
| Five slots, shared where spans allow | 2.57, 2.57 | 3.64, 3.64 | 3.44, 3.44 | 2.91 | 3.74 | 7.77 | 7.42 |
| Sense tracks between `in` and `comp` | 2.40, 2.41 | 3.62, 3.62 | 3.67, 3.67 | 3.04 | 3.73 | 7.48 | 7.35 |
| li1 along the fingers up to 3 µm | 2.14, 2.15 | 3.27, 3.28 | 3.23, 3.23 | 2.48 | 3.03 | 7.42 | 6.86 |
| li1 along the tails' drains, filter tracks beside the tails | 2.14, 2.14 | 2.54, 2.54 | 2.97, 2.98 | 2.47 | 2.85 | 7.40 | 6.75 |
| Sense and ramp pads joined to the drains beside them | 1.91, 1.91 | 2.50, 2.50 | 2.71, 2.72 | 2.47 | 2.85 | 7.18 | 6.53 |
| Pull-up pad joined to the drain of `xgatep` | 1.91, 1.91 | 2.50, 2.50 | 2.70, 2.72 | 1.91 | 2.76 | 7.17 | 6.43 |
| `gate` track between `in` and `comp` (present) | 1.91, 1.92 | 2.50, 2.50 | 2.76, 2.77 | 1.96 | 2.78 | 6.91 | 6.27 |

All figures are extracted wiring in femtofarads, and each mirror pair agrees within 0.02 fF. The delays of the same steps follow. The schematic gives 91.7 and 101.4 ps at code 0 and 472.0 and 476.6 ps at code 63.

| Step | Code 0 rise, fall | Code 63 rise, fall |
|---|---|---|
| One long row (before) | 136.7, 168.8 ps | 684.1, 683.1 ps |
| Five slots | 124.5, 149.4 ps | 668.9, 670.6 ps |
| Sense tracks between `in` and `comp` | 124.4, 147.2 ps | 660.9, 661.4 ps |
| li1 along the fingers up to 3 µm | 120.6, 143.1 ps | 646.5, 648.3 ps |
| li1 along the tails' drains, filter tracks beside the tails | 118.9, 143.1 ps | 622.8, 626.6 ps |
| Sense and ramp pads joined | 116.0, 139.9 ps | 608.8, 614.0 ps |
| Pull-up pad joined | 114.7, 139.3 ps | 606.8, 613.5 ps |
| `gate` track between `in` and `comp` (present) | 115.1, 138.2 ps | 605.6, 611.9 ps |

The code-0 rows come from a deck of 1.25 ns period and the code-63 rows from one of 5 ns. Three further changes were tried and dropped. With the helper nfets next to the centre, `in` and `comp` lost 0.5 fF, but the sense nodes, `gate` and `out` gained 0.3 to 0.4 fF each. With 0.2 µm instead of 0.4 µm between devices, no slot order kept the inputs apart, and the code-0 fall came out 1 ps slower. A channel of four slots put the tail and sense tracks beside the inputs and was 0.1 to 3.8 ps slower.

The extraction holds capacitance only, so the resistance of li1 along the fingers is not in these figures. The longest li1 column is a tail's drain, 7 µm, and at the code-0 tail current of 260 µA it drops less than 0.1 V even at 17 Ω per square, the highest li1 sheet resistance in the kit's Magic rules. The tails' source columns keep their metal1 so that they see no source resistance.

At code 0 rise minus fall is now -23.1 ps against the schematic's -9.7 ps, and the extracted stage is still 26 to 36% slower than its schematic at code 0 and 28% at code 63. That remains open. The cluster was aimed at 1 fF on each ramp, 1.5 fF on each tail, 2 fF on the sense nodes, `gate` and `out` and 4 fF on `in` and `comp`, and only `gate` meets its aim. Much of what is left belongs to the devices rather than the routing. Each contact column beside a gate couples to it, and the tail drain between its two 7 µm fingers still couples 0.67 fF to `vnt`. The stubs cross a channel of 4.2 µm between the rows. `comp` stays the largest fast node, since the three devices it drives on the complement side lie 7 to 10 µm from the crossing at the centre and its helper taps it on the true side, so its span is set by the mirror itself.

To see what the remaining wiring costs, we removed every capacitor touching one group of nets from the present extracted netlist and ran the same decks. The table gives how much faster the stage became.

| Nets stripped | Code 0 rise, fall | Code 63 rise, fall |
|---|---|---|
| `comp` | 2.7, 21.2 ps | 7.0, 56.4 ps |
| `in` | 5.3, 7.0 ps | 52.2, 11.1 ps |
| `rampt`, `rampc` | 8.1, 9.9 ps | 53.4, 55.0 ps |
| `tailt`, `tailc` | 1.9, 3.3 ps | 76.3, 74.4 ps |
| `senset`, `sensec` | 12.5, 12.6 ps | 27.0, 26.5 ps |
| `gate` | 5.0, 1.2 ps | 8.2, 0.5 ps |
| `out` | 4.4, 4.2 ps | 4.8, 6.4 ps |
| `vn`, `vnt`, `vnc` | 0.1, 0.2 ps | 18.1, 19.8 ps |

The wiring on `comp` alone holds most of the fall at code 0. The comp inverter was sized with no wiring on `comp`, and by a rough hand estimate the 6.3 fF now add about half again to the 4.75 µm of gates and the drains it drives. In these decks `in` comes from an ideal source, so its wiring matters only through what it couples into the stage, chiefly `tailt` (0.67 fF) and `comp` (1.0 fF). A larger comp inverter would be a change of the schematic and was not made here.

The cluster's ports are on metal3 at the top edge of the cell, which is 88.98 by 88.80 µm.

| Port | x | y |
|---|---|---|
| `in` | 44.34 to 44.74 µm | 88.40 to 88.80 µm |
| `out` | 46.38 to 46.78 µm | 88.40 to 88.80 µm |
| `vdd` | 0.00 to 0.40 µm | 88.40 to 88.80 µm |
| `vss` | 88.58 to 88.98 µm | 88.40 to 88.80 µm |

## Minimum delay between extracted neighbours

The segment bench (`segment_min`) drives the segment from an extracted segment and loads it with another and its replica, as the line does. The first run of it, on the merged extraction at commit 8505c0a, read 271.7 ps at ss and -40 °C and 286.9 ps at 125 °C on the falling edge, against the specification's 280 ps (`signoff sim signoff/segment.toml segment --corner ss`, extracted layout). The unwired neighbours of the earlier bench had hidden 7.5 ps of it.

The cause is the stage's wiring on the fast path, which its output pair and comp inverter were never sized for. We removed every capacitor touching one group of nets from the extracted netlist of that run and reran its deck with plain ngspice at ss and 125 °C. The table gives how much faster the segment became.

| Nets stripped | Wiring | Rise, fall saved |
|---|---|---|
| `comp` | 6.27 fF | 5.2, 28.7 ps |
| `fwd0` | 6.50 fF | 17.2, 13.7 ps |
| `in` | 6.91 fF | 14.5, 18.1 ps |
| `senset`, `sensec` | 2.76, 2.77 fF | 15.6, 17.7 ps |
| `rampt`, `rampc` | 1.91, 1.92 fF | 11.7, 13.2 ps |
| `turn` of cell 0 | 3.59 fF | 10.1, 8.6 ps |
| `out` | 3.15 fF | 5.0, 5.3 ps |
| `gate` | 1.96 fF | 6.1, 2.1 ps |

`comp` holds most of the falling edge and `fwd0` the most of both, so we resized the comp inverter's pfet and the output pair on the same extracted netlist (ss, 125 °C, the same deck) before drawing anything.

| Sizes (µm) | Rise, fall |
|---|---|
| As drawn: comp pfet 3, output pfet 4.5, output nfet 3 | 270.6, 286.9 ps |
| Comp pfet 4.5 | 272.5, 274.5 ps |
| Comp pfet 4.5, comp nfet 2.1 | 273.5, 276.9 ps |
| Output nfet 4.5 alone | 273.8, 280.2 ps |
| Comp pfet 4.5, output pfet 6 | 261.9, 277.9 ps |
| Comp pfet 4.5, output pfet 6, output nfet 4.5 | 264.5, 270.1 ps |
| Comp pfet 5.2, output pfet 6, output nfet 4.5 | 265.5, 267.1 ps |
| The same with sense pfets of 2.5 | 270.2, 272.0 ps |
| Comp pfet 5.2, output pfet 6, output nfet 5 | 266.6, 266.1 ps |
| The same with output pfet 6.8 | 262.4, 267.6 ps |
| The same with the pull-up nfet of 5 | 266.2, 269.6 ps |

These trials keep the wiring of the old layout, so a wider device drawn later adds some of its own. We took the comp pfet of 5.2 µm, the output pfet of 6 µm and the output nfet of 5 µm, each in two fingers, since it balances the two edges and the larger output pfet only moves the gain between them. The pull-up nfet stays at 3 µm. In the layout the mirror procedure now takes a width for each side, because the comp inverter's pfet no longer matches the pfet it faces.

The drawn result passed DRC, LVS and the row (`signoff run signoff/segment.toml` at commit 8254eff, SIGNOFF PASS, extracted layout). The worse edge at ss is 254.9 ps at -40 °C and 267.6 ps at 125 °C, so it won back 16.9 and 19.3 ps and leaves 12.4 ps to the limit. The fast nets now carry `in` 7.03, `fwd0` 6.85, `comp` 6.44, `turn` of cell 0 3.59, `out` 3.15, `senset` and `sensec` 2.76 and 2.81 fF. The same run at the other corners follows.

| Corner | −40 °C rise, fall | 125 °C rise, fall |
|---|---|---|
| ss | 254.9, 251.5 ps | 267.6, 267.2 ps |
| tt | 204.0, 203.9 ps | 226.0, 227.4 ps |
| ff | 184.2, 186.4 ps | 203.2, 204.4 ps |

The segment takes 13,797 µm² by the same run, 99 µm² more than before.

The first attempt left 2.6 ps short of a 15 ps margin at 125 °C, so we looked past the fine stage. The same kind of trial on the extracted netlist of commit e9cb55b (ss, 125 °C, 267.6 and 267.2 ps as drawn) scaled one group of devices at a time.

| Devices scaled | Rise, fall |
|---|---|
| Sense pfets, 3 to 4 µm | 273.9, 263.6 ps |
| Output pfet, 6 to 7 µm | 262.4, 269.1 ps |
| Ramp input nfets, 1.5 to 2 µm | 266.9, 266.8 ps |
| Comp pfet, 5.2 to 6.2 µm | 269.2, 264.1 ps |
| Cell 0's turn-around pfet and input nfet, a third wider | 264.0, 261.6 ps |
| The same, half as wide again | 263.8, 260.1 ps |
| The same, a third wider, with its hinb nfet | 261.7, 261.5 ps |
| A third wider with the ramp input nfets of 2 µm | 263.1, 261.1 ps |

Cell 0's turn net carries 3.6 fF of wiring and 9 µm of return pfet, and its NAND was sized before the wiring was known. A third more width on all three of its devices (input nfet 3.3 µm, hinb nfet 10 µm, pfet 8 µm) speeds both edges by 6 ps, though it adds 2.8 µm of gate to `fwd0`. `segdrv` copies cell 0, so it took the same sizes. In the layout the hinb nfet takes five fingers of 2 µm, which makes cell 0 and the segment 0.44 µm wider.

The second attempt passed DRC, LVS and the row (`signoff run signoff/segment.toml` at commit 0f1d8a5, SIGNOFF PASS, extracted layout). The worse edge at ss is 252.7 ps at -40 °C and 263.0 ps at 125 °C, 27.3 and 17.0 ps under the limit, so 19.1 and 23.9 ps are won back from the first run between extracted neighbours. Cell 0's turn net now carries 3.85 fF and `fwd0` 6.99 fF. The figures at every corner are in the segment budget, Bench, and the segment takes 13,843 µm² by the same run.
