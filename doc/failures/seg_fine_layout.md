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
| Output stages inward, the pull-up and the `comp` inverter in the middle | 2.83, 2.83 fF | 4.16, 4.16 fF | Present layout. `senset` and `sensec` carry 5.92 and 5.93 fF, `out` 5.39 fF, `in` and `comp` 11.85 and 11.88 fF. |

The present layout still loads the stage well beyond the schematic's estimates, and that is open. The deck above gives these delays:

| Code, input period | Schematic rise, fall | Extracted rise, fall |
|---|---|---|
| 0, 1.25 ns | 91.7, 101.4 ps | 136.7, 168.8 ps |
| 63, 5 ns | 472.0, 476.6 ps | 684.3, 683.2 ps |

At code 63 about two thirds of the increase follows from the ramp and tail nodes, at the schematic's sensitivity there of about 22 ps a femtofarad. At code 0 most of it comes from the sense, gate, output and `comp` nodes, and rise minus fall moves from -9.7 to -32.1 ps with this drive. The node `vn` carries 25.7 fF of wiring against the schematic's 2 fF, mostly from its tracks along the rows of leg switches and code inverters, beside those of `dump`. The tail filters' nodes `vnt` and `vnc` carry 19.1 and 19.0 fF on top of their 3/3 gates.
