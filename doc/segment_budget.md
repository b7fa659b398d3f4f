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

The segment is drawn (layout/seg.tcl, `make layout`), and the segment configuration judges the row on a capacitance-only extraction of it. The schematic cells no longer carry estimated wire loads.

`make layout` writes the project's own extraction, `build/pex/seg.spice`. Magic extracts the GDS with `ext2spice merge aggressive` and `cthresh 0`, so each group of parallel devices appears once with a multiplier and every capacitor is kept, and `layout/set_mult.py` gives each merged device `mult` equal to its multiplier, since the kit's mismatch scales with sqrt(l·w·mult). It holds 276 devices, 109 of them merged, where signoff's own extraction of the same GDS holds 484, and both hold the same 1,426 capacitors. The segment configuration names it as the segment's `extracted`, and signoff matches it against the schematic before every run.

The two extractions give the same delays. One run of the segment bench at ss on each (`signoff sim segment --corner ss -j 3` at commit 8505c0a, on a copy of the segment configuration without `extracted` for signoff's own) follows.

| Figure | Merged, −40 °C | Signoff's, −40 °C | Merged, 125 °C | Signoff's, 125 °C |
|---|---|---|---|---|
| Current and TC trims | 27, 6 | 27, 6 | 27, 6 | 27, 6 |
| Rise | 261.77 ps | 261.71 ps | 270.60 ps | 270.52 ps |
| Fall | 271.75 ps | 271.65 ps | 286.93 ps | 286.85 ps |
| CPU of the run, both temperatures | 4.2 min | 7.0 min | | |

Every delay agrees within 0.1 ps. The CPU minutes include the extraction and the netgen match that signoff runs in both cases. These figures are of the layout before the fine stage was resized.

The mismatch bench tells the two apart no better. One run at tt on each, 30 samples, in copies of the loop's configuration that give `seg` its layout (so the five segments are extracted and every other block is its schematic), at commit 8505c0a, follows. The nominal circuit has mismatch off, and at the same code the two extractions differ by at most 0.03 ps.

| Figure | Merged | Signoff's |
|---|---|---|
| Nominal lock | tap 0, code 45 | tap 0, code 45 |
| Nominal errors at code 45, rising and falling | 4.64, 35.61 ps | 4.64, 35.59 ps |
| Mismatch σ, rising and falling | 4.68, 5.49 ps | 4.24, 4.86 ps |
| `quarter_mismatch`, 3σ | 20.19 ps | −16.63 ps |
| CPU of the run | 41.9 min | 66.0 min |

The ratios of the σ, 1.10 and 1.13, lie well inside the 0.69 to 1.45 that two sets of 30 independent samples allow at 95%, and the draws are independent in effect, since the same seed falls on different device lists (their sample-by-sample correlation is −0.01 and 0.08). Both runs miss the row, so the miss belongs to the extracted line and not to the extraction. The merged netlist saves a third of the CPU here, less than on the segment bench, because each sample still takes 6 to 8 runs on the extracted line.

## Bench

The `segment_min` bench drives the segment from an extracted segment and loads it with another and its replica, with `seg_input_load` and 5 fF of route after the last one, as the line has it. The worse edge of the sign-off run of the segment configuration at commit 0f1d8a5 (`signoff run signoff/segment.toml`, extracted layout) is 263.0 ps at ss and 125 °C, 17.0 ps under the specification's 280 ps. Halving the bench's 5 ps step moved it by 0.18 ps, to 262.8 ps (the same deck at ss and 125 °C with plain ngspice).

| Corner | −40 °C rising, falling | 125 °C rising, falling |
|---|---|---|
| tt | 202.3, 199.0 | 223.0, 223.8 |
| ss | 252.7, 244.5 | 263.0, 262.1 |
| ff | 182.9, 182.4 | 201.4, 201.7 |

Extraction adds about 25% to the schematic's 210.6 ps (segment bench at ss at commit e9cb55b), at the top of the 10 to 25% this budget assumed. The fine stage's comp inverter and output pair and cell 0's turn-around NAND were resized for the drawn wiring to get there (the fine-stage layout failure notes, Minimum delay between extracted neighbours). Before that, with the unwired neighbours of the earlier bench, the row read 279.4 ps, and between extracted neighbours 286.9 ps.

`segdrv` and `seg_input_load` stand in for a segment's output and input where the line has no drawn segment (segment 1's drive, segment 4's load and the slave's). They carry the merged extraction's capacitance on their matching nets, every coupling taken to ground: 4.11 fF on cell 0's forward output, 3.15 fF on `out`, 3.85 fF on `turn` and 4.61 fF on `ret1` in `segdrv`, and 7.03 fF on `in`, 6.44 fF on `comp`, 1.91 fF on the ramp, 2.5 fF on the tail and 2.81 fF on the sense node in `seg_input_load`.

## Resistance

Sign-off judges the row on capacitance only. Once, outside CI, the segment bench was run at ss with resistance extracted as well (a copy of the segment configuration in which the segment has `parasitics = "rc"` in place of `extracted`, at commit e9cb55b, before cell 0's turn-around NAND grew). signoff then runs Magic's `extresist` on the layout, which gives a network of 29,268 resistors, and reduces it by star-mesh elimination of internal nodes to 10,730 resistors per segment. The bench holds three segments.

The reduced network holds branches of up to 48.6 GΩ on `vp` and 14.6 GΩ on `vss`, and 1 to 37 kΩ on `fwd0`, which no drawn shape has. Each is a mesh branch left where a node between one low and several high resistances was eliminated, and it lies in parallel with the real path. Between every pair of nodes that the two networks share, the reduced network's effective resistance agrees with Magic's within 4e-6 on each of 22 nets checked, so the network is exact as a whole and no branch may be shorted. Magic's own network holds no resistor above 85 kΩ, and none of 1 kΩ or more on the fast path. Its largest fast-path elements are the gate connections, one poly contact (152 Ω) and a poly strap and finger, 0.4 to 0.67 kΩ each, which sum to 0.66 to 1.0 kΩ from a driver to its farthest gate.

| Net | Worst path, driver to gate | Farthest gate |
|---|---|---|
| `in`, from the port | 662 Ω | comp pfet |
| `comp` | 735 Ω | complement steering pfet |
| `rampt`, `rampc` | 786 Ω | sense pfet |
| `senset`, `sensec` | 786 Ω | pull-up gate pfet, twin |
| `gate` | 866 Ω | output pfet |
| `fwd0` | 820 Ω | cell 0's turn-around pfet |
| `turn` of cell 0 | 1002 Ω | cell 0's return pfet |

These figures were read on the layout of commit 8505c0a, and the paths were measured against the drawn shapes in the GDS: each element matches its layer's sheet resistance times its squares, plus its contacts.

The result misses by far. With resistance the worse edge at ss is 342.8 ps at −40 °C and 338.8 ps at 125 °C, 63 ps over the specification's 280 ps, where capacitance alone gives 254.9 and 267.6 ps on the same layout. The reference found the same trims in both (current 27, TC 6). The run took 107.4 CPU minutes, most of it the reference's trim search on three segments of about 10,700 resistors each.

| ss, commit e9cb55b | −40 °C rise, fall | 125 °C rise, fall |
|---|---|---|
| Capacitance only | 254.9, 251.5 ps | 267.6, 267.2 ps |
| Resistance and capacitance | 342.8, 330.3 ps | 338.8, 332.4 ps |

To see where the 88 ps at −40 °C go, the deck of that run was copied with the trims fixed at the codes it found, and the resistors of one group of nets in the three segments were shorted at a time (every piece of a net joined into one node, plain ngspice, one core each). Shorting every net gives back the capacitance-only delays to 0.1 ps.

| Nets shorted | Rise, fall | Rise, fall saved |
|---|---|---|
| None | 342.8, 330.3 ps | |
| `vdd` | 306.5, 305.7 ps | 36.3, 24.6 ps |
| `vss` | 327.8, 311.8 ps | 15.0, 18.5 ps |
| `vdd` and `vss` | 290.9, 286.8 ps | 51.9, 43.5 ps |
| Coarse-line nets on the fast path (`fwd0`, `fwd1`, `out`, `ret1`, cell 0's internal nets) | 322.6, 310.5 ps | 20.2, 19.8 ps |
| Fine-stage fast nets (`in`, `comp`, ramps, tails, sense nodes, `gate`) | 328.1, 315.4 ps | 14.7, 14.9 ps |
| Every signal net | 308.3, 296.0 ps | 34.5, 34.3 ps |
| Bias nets (`ibias`, `vp`, `vn`, DAC legs) | 342.9, 330.7 ps | none |

With the supplies shorted as well (290.9 and 286.8 ps), shorting one signal net more gives each net's own share of the rest:

| Net | Rise, fall saved |
|---|---|
| `turn` of cell 0 | 9.5, 3.9 ps |
| `gate` | 4.9, 0.2 ps |
| `tailt`, `tailc` | 4.7, 0 ps and 0, 3.9 ps |
| cell 0's turn-around stack node | 4.6, 0.2 ps |
| `fwd0` | 4.0, 4.5 ps |
| `out` | 2.7, 4.0 ps |
| `senset`, `sensec` | 2.5, 0.2 ps and 0, 3.7 ps |
| `rampt`, `rampc` | 2.2, 0 ps and 0, 2.1 ps |
| cell 0's return stack node | 0.3, 7.4 ps |
| `in` | 1.0, 3.1 ps |
| `comp` | 0, 2.3 ps |
| `fwd1`, `ret1`, cell 0's forward stack node | none |

Cell 0's `turn` is the largest single net: its poly strap runs along the five fingers of the return pfet and reaches 1.0 kΩ at the far finger.

The supplies hold about 60% of the increase, and at 125 °C the split is much the same (40.0 and 35.1 ps for the supplies, 30.4 and 29.4 ps for the signal nets). The segment's supply pins sit at the right end of the line, where the bench feeds them, and the sources of the fast path lie 130 to 440 Ω from them in Magic's network. For the output pfet 276 Ω of its 343 Ω is one element between the metal1 rail and the source, at an li1 strap with eight contacts, a value that was not checked against the drawn shape. A supply grid over the segment would feed the rails along their length, so part of this share belongs to the way the lone segment is fed. In Magic's network a source reaches its rail through the diffusion contacts (585 Ω a cut on p+, 185 Ω on n+) and then through li1: the fine stage's source columns of fingers up to 3 µm run in li1 along the finger, and every source stripe of the coarse cells runs in li1 to its rail. The signal share is the gate connections, one poly contact and a poly strap and finger to each gate, 0.66 to 1.0 kΩ from a driver to its farthest gate.

One change was tried. With metal1 along every source column of the fine stage, on the layout of commit 0f1d8a5, the capacitance-only delay grew by 1.2 ps at ss and 125 °C and the delay with resistance came to 339.0 and 323.3 ps at −40 °C and 333.6 and 327.3 ps at 125 °C, rise and fall. Against the 0f1d8a5 layout's own capacitance-only figures that is an increase of 85.0 and 77.5 ps at −40 °C and 69.4 and 63.9 ps at 125 °C, about 2 ps less than before, so the change was dropped. Bringing the minimum delay with resistance under 280 ps needs more than 60 ps, so the supply contacts and stripes of both the fine stage and the coarse cells, and the fast path's gate connections, must move to metal with more contacts. That is not done yet and is listed in `signoff/pending`; sign-off stays on capacitance.
