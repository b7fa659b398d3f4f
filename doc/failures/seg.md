# Delay segment: failures met and fixed

All figures are schematic. A figure from `signoff sim signoff/macrostrobe.toml BENCH` names the bench; "sweep" means a design-folder deck of one segment loaded by the next segment and a replica, as in the segment bench, with an ideal 10 µA bias.

## Fine stage replaced

The first fine stage was a pair of NMOS-starved inverters fed by switched nfet legs. It did not work in the closed loop at 800 MHz. At tt the segment stopped passing edges once the fine code went above about 50 at tap 1, and at tap 0 its delay was not monotonic (codes 40 to 62 ran 187 to 283 ps with five downward steps, and code 63 passed no edge). At 125 MHz the same stage spanned 378 to 845 ps. Its delay depended on the clock period because the legs sat in triode at idle and shared their channel charge with the starved node, and because the starved ramp ended on a PMOS threshold of the next stage.

The new stage builds a code current and starves one transition of each edge with it:

1. The 10 µA from the reference goes into a long nfet_01v8_lvt diode. A 2:1 nfet mirror feeds a pfet diode `vp` (20 µA), which carries a 200 fF MIM decoupling cap because it never moves with the code.
2. pfet legs on `vp` of 1, 2, 4, 8, 16 and 32 units plus a fixed leg of 9 units (4 µA a unit at tt) sum into one nfet_01v8_lvt diode `vn`. A pfet switch in series with each leg has f_i as its gate, so f_i = 1 turns the leg off (code 0 is 72 units, code 63 is 9 units). An nfet on the same f_i steers an off leg to vss.
3. An nfet mirror of `vn` (half size) feeds a pfet diode `vpn`, so both polarities carry the code current.
4. The delay path has four inversions: inverter A (pull-down starved by an nfet_01v8_lvt tail on `vn`), RA, inverter B (pull-up starved by a pfet tail on `vpn`), RB. A rising input passes one starved transition (A falling, ending on RA's threshold) and a falling input passes one (B rising, ending on RB's threshold). RA and RB are the same size, and A and B have the same drain widths on their starved nodes.

This departs from the plan's two NMOS-starved inverters. With two inverters that both starve their pull-down, the rising edge ends its starved ramp on one stage's NMOS threshold and the falling edge on another stage's PMOS threshold, so the two edges follow different laws over process and temperature. With A and B mirrored, both ramps end on the threshold of identical inverters.

The stage has a second departure. Each starved inverter has a steering device (xda, a pfet on `in`, and xdb, an nfet on `ra`) that takes the tail current from the rail while the input is idle. The tail then never leaves saturation, and the charge that forms and empties its channel no longer lands on `vn`. The steering costs static power, because both tails always carry their current (see below).

### Attempts

All attempts below were run at tt, 25 °C, in the design folder. Delays are of the fine stage alone, driven by a kit clock buffer and loaded by 8 fF, unless a sweep is named.

| Attempt | What was seen | Change |
|---|---|---|
| 1. DAC unit 1 µA, tails at L = 1 (nfet 12/1), tail on the vss side, no steering | Segment delay 273 to 366 ps over all codes at 800 MHz, a range of 93 ps. At code 63, node na fell in 46 ps. The tail sat in triode at idle, and when the input rose, its channel charge pulled `vn` up by 50 mV. | Steer the tail current while idle. |
| 2. Steering added, DAC unit 2 µA, tail ratio 1.5 | Range 645 ps, rise and fall starved times 43 and 99 ps at code 0. The pfet tail ran out of headroom at code 0, and the pfet-side s node (tail drain, 24 µm) loaded nb. | Larger pfet input device, pfet tail at L = 0.35 with 8 fingers. |
| 3. DAC unit 4 µA, switches scaled 0.21 µm a unit, tails at L = 1 | The DAC ratio was 6.7 with minimum switches and 8.0 with scaled ones. At code 63, a clock of 8 ns against 1.25 ns moved the delay by 23 ps (rise) and 55 ps (fall). `vn` swung by 90 mV and `vpn` by 30 mV between edges, because the tail still entered triode at the end of a long ramp. | Tails and mirrors at L = 0.5 (nfet) and 0.25 (pfet), with 4 times less gate area. |
| 4. Short tails | Code 63 at 8 and 1.25 ns: rise 491 and 487 ps, fall 491 and 499 ps. The segment minimum at ss was 324 to 336 ps (sweep of six points a corner), against the 280 ps limit. | Faster unstarved stages: RA and RB at 1.5/3.4 with nfet_01v8_lvt, input nfet 2 µm. |
| 5. Present sizing, legs without dumps | Segment min 299 ps at ss (sweep of six points a corner). Full-scale code steps left `vn` 2 to 8% of its step away after 4 ns, settling in up to 9 ns. The off legs fell into triode, and their channel charge (about 0.2 pC at 63 to 0) moved `vp` by 66 mV, which took 20 ns to recover. | An nfet on each f_i steers the off leg to vss, so the legs stay in saturation. |

### Code-step settling

A step of the fine code (edges of 50 ps, input held low) was applied to the stage at ss, both temperature ends, since `vn` has the lowest gm there. Error is given as a share of the step in `vn`, 4 ns after the step.

| Step | ss, 125 °C | ss, −40 °C |
|---|---|---|
| 0 to 63 | 0.07% | 0.20% |
| 63 to 0 | 0.34% | 0.70% |
| 55 to 63 and 63 to 55 | 0.07 to 0.09% | 0.17 to 0.23% |
| 62 to 63 | 0.05% | 0.13% |
| 15 to 16 | 0.68% | 0.20% |
| 31 to 32 | 13.7% | 9.4% |
| 32 to 31 | 19.7% | 8.0% |

Every step settles within 1% in under 2.1 ns except the mid-scale step. At 31 to 32 the pfet switches and the nfet dumps of five bits change together, and the overlap charge still moves `vp` a few millivolts, which recovers with the 20 ns time constant of the decoupled `vp`. The step in `vn` there is only 8 to 18 mV, so the residue at 4 ns is at most 2.5 mV, about 0.7% of the tail current. `vpn` follows `vn` within the same figures.

## Measured with the segment bench

These rows come from `signoff sim` of the segment bench at each corner with the stage above before the leg dumps were added. The dumps do not change a steady code. A quick design-folder check with and without them gave the same minimum delay within 0.1 ps at every corner, and the fine range and largest delay moved by up to 6.5 ps (ff, 125 °C).

| Corner, temperature | delay_min_ps | delay_max_ps | coarse_step_ps | fine_span_steps | lock_step_max_ps | monotonic | edge_skew_ps |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 245.5 | 1354.8 | 78.2 | 5.19 | 42.7 | 1 | −50.4 |
| tt, 125 °C | 249.4 | 1384.4 | 86.2 | 4.17 | 37.5 | 1 | 67.4 |
| ss, −40 °C | 303.4 | 1676.6 | 102.5 | 4.39 | 49.3 | 1 | −69.5 |
| ss, 125 °C | 301.5 | 1666.2 | 109.5 | 3.46 | 40.6 | 1 | −41.5 |
| ff, −40 °C | 208.8 | 1160.0 | 63.3 | 6.04 | 40.4 | 1 | 58.7 |
| ff, 125 °C | 217.9 | 1191.6 | 70.5 | 4.80 | 36.0 | 1 | 96.7 |

## 800 MHz sweep

All 64 codes at taps 0 and 1 were swept at tt, 25 °C, with 800 MHz and 125 MHz inputs (the ninth edge at 800 MHz, the second at 125 MHz, both edges). Every code passes an edge at 800 MHz and both taps are monotonic. The delay at 800 MHz matches the delay at 125 MHz within 0.3 ps up to code 48 and within 4.4 ps above it (largest at code 61).

| Code | Tap 0, 800 MHz (ps) | Rise minus fall (ps) | Tap 1, 800 MHz (ps) | Rise minus fall (ps) |
|---|---|---|---|---|
| 0 | 240.0 | −32.9 | 320.2 | −17.1 |
| 21 | 263.2 | −40.2 | 343.4 | −24.6 |
| 38 | 305.2 | −38.4 | 385.3 | −22.6 |
| 50 | 369.7 | −32.8 | 449.9 | −17.1 |
| 55 | 421.3 | −29.5 | 501.5 | −13.9 |
| 60 | 512.3 | −25.3 | 592.7 | −9.9 |
| 63 | 604.8 | −8.6 | 685.2 | 6.7 |

The walk reads early at (tap 0, fine 21) and late at (tap 1, fine 21), so the 800 MHz lock at tt is at tap 0. One segment is 312.5 ps near fine 40 in the sweep, and the mismatch deck, with its own loads, spans 1250 ps between codes 37 and 38. The fine step there is about 3.5 ps.

## Mismatch

The mismatch bench at tap 0, fine 38 with 30 seeds at tt gives a quarter-error sigma of 4.35 ps (3 sigma 14.3 ps against the 15 ps limit). The master spread is 8.4 ps sigma and the slave 4.1 ps. The tails and the `vn` diode are short (L = 0.5) to keep the channel charge off `vn`, and they are now the largest source.

## Still missed

| Quantity | Target | Measured | Run |
|---|---|---|---|
| Segment delay, tap 0 and fine 0, ss | ≤ 280 ps | 303.4 (−40 °C), 301.5 (125 °C) | segment, ss |
| Rise minus fall delay, every code | ±10 ps | −40 to +7 ps at taps 0 and 1 at tt, 25 °C, and −70 to +97 ps over taps 0 and 9 at all corners | 800 MHz sweep, segment bench |
| Mid-scale code step settling | 1% of the step in 4 ns | 8 to 20% of an 8 to 18 mV step at 31 to 32 | design-folder step deck, ss |
| Power of one segment, 800 MHz, tt | about 0.3 mW in the plan | 1.29 mW at fine 38, 1.67 mW at fine 0 | design-folder deck, tap 0 |
| Edge outside the old and new codes' delays at a code step | ≤ 1 ps | 175.8 ps (steady delays 256.9, 258.3, 287.7 and 290.6 ps at codes 15, 16, 31 and 32) | codestep, tt |

The fine stage at code 0 costs about 150 ps at ss (on each edge, one starved transition of about 45 ps and three plain stages), while the coarse tap-0 path costs about 150 ps. The fine_span row at ss, 125 °C (3.46 steps) leaves room to raise the code-0 current by about 13%, which saves about 6 ps. The rest must come from the unstarved stages.

The rise and fall delays differ by a nearly constant 30 to 40 ps at tap 0 at tt. The falling edge passes the pfet pull-up of A and the nfet pull-downs of RA and RB, and those are slower than their counterparts. The coarse line adds its own share, since tap 1 differs from tap 0 by 16 ps.

The code-step miss comes from the DAC. When a leg switches onto `vn`, its drain (about 40 fF for the 32-unit leg, with its switch and dump) moves from the dump level to the level of `vn` and shares its charge with `vn`. With the dumps to vss, `vn` dips by 60 mV at 15 to 16 and by 155 mV at 31 to 32, and `vpn` rises by 40 to 100 mV, for about 1 ns (design-folder step deck, tt, input held low). Without the dumps the off drains sit near vdd and `vn` jumps up by 150 to 300 mV instead. An edge that passes during that nanosecond sees far less tail current than either code gives. A larger cap on `vn` does not help, because the lost tail charge goes as the kick charge over the diode gm, whatever the cap. The charge itself must shrink: a cascode between each leg and its switches would keep the large leg drain still and leave only a few femtofarads to swing, or the off legs could be steered into a node held at the level of `vn`.

Most of the power is the steering. Both tails carry their current at all times (430 µA at fine 38), and the DAC draws all 72 units because off legs are steered to vss (288 µA). Five segments at this sizing would take about 6.5 mW of the 10 mW limit.

## Coarse line and bench

**Mirror line left the tap undefined.** With the forward NAND gated by the one-hot select alone, the cells past the tap held their return outputs at alternating levels, so half the taps saw rin = 0 and blocked the edge. The one-hot select is now turned into a thermometer inside the cells (a NOR and an inverter a cell, static), and every cell past the tap holds its return output high.

**Minimum delay too long at ss.** With separate input and output inverters around the coarse line and fine stage, tap 0 and fine 0 measured 371 ps at ss, 125 °C (design-folder deck). The coarse NMOS went to nfet_01v8_lvt and the fine stage moved in front of the coarse line, so the return NAND of cell 0 drives the output and no extra inverters are needed. The figure was 251 ps at ss, −40 °C with the leg-bank fine stage.

**Bench point table.** `vector(18)` in ngspice counts 0 to 17, so the first bench run measured the fine range at tap 1 and at code 2. The tables now start from `0 * vector(18)`.

**Bench window too short at ss, -40 °C.** Tap 9 at code 63 takes 2.8 ns there, past the end of a 6 ns window. The clock period is now 8 ns.


## Bench supply

The segment and mismatch decks set `.param vdd=1.8` themselves. Both lines are gone, so the cell supply is the corner's own. The segment figures at ss did not move when the line was removed (250.9 ps at -40 °C and 247.1 ps at 125 °C, before and after), because the corner's value is also set after the deck's own line.

## Fine stage with true and complement ramps

The stage now gives both input edges the same starved transition. A rising input discharges `rampt` and a falling input, through one inverter (`comp`), discharges `rampc`. The two ramp circuits are identical: a precharge pfet, an input nfet, an nfet_01v8_lvt tail on the code current and a steering pfet that carries the tail current while the ramp is idle. Each ramp ends on the threshold of its own sense inverter, and both sense inverters carry the same load. The output is recombined from the two paths. Its pull-up pfet is driven from the true path through one more inverter (`gate`), and its pull-down nfet straight from `sensec`. A helper nfet on each sense node, driven by the opposite input phase, turns one output device off before the other turns on, so `out` floats for the length of a ramp and neither output edge depends on the ramp's slope.

The code DAC is kept, with a unit of 2 µA instead of 4 µA, and the `vpn` branch of the old pull-up tail is gone. An off leg now goes through a pfet on the inverted bit to a dump diode (`dump`) instead of through an nfet to vss, so a leg's drain sits at the same level on and off. Each tail takes its bias through its own res_high_po and MOS capacitor low-pass (`vnt`, `vnc`).

Every figure below is schematic. "Probe" is a deck of the segment bench's source, loads and reference bias with a few points, run with plain ngspice, and "code-step probe" is the code-step bench's own deck run the same way. Both use the bench's time step (20 ps at most) unless a step is named.

### Attempts

| Attempt | Run | Figure | Cause and next step |
|---|---|---|---|
| 1. Both tails on the shared `vn`, tail 3.6 to 14 µm | Probe, ss, 125 °C, tap 0 | Tail 9 µm: worse edge 221 ps at code 0, rise minus fall −10.6, +9.9 and +23.7 ps at codes 0, 50 and 63 | Each tail re-enters saturation at the opposite edge and its kick on `vn` lands during the other path's ramp. A 10 pF ideal capacitor on `vn`, as a diagnosis only, gave −10.6, −1.0 and −0.9 ps. |
| 2. A filtered copy of `vn` for each tail | Probe, ss, 125 °C | −11.3, −1.9, −1.4 ps | The code dependence went. The fall was slower by a constant 11 ps. |
| 3. Output interlock by a NAND on the pull-up gate and a series nfet on `comp` in the pull-down | Probe, ss, 125 °C | −8.1, −8.5, −4.7 ps, worse edge 235 ps | Flatter but 15 ps slower, and the series nfet loaded `comp`. |
| 4. Larger pull-down nfet | Probe, ss, 125 °C | +0.7 to −10.7 ps over the code | The sense node of the complement path then carried more load than the true one. A twin pfet load on `sensec` made it flat (−18.6 to −20.8 ps). |
| 5. Sense stages as NOR gates with the opposite input | Probe, ss, 125 °C | Worse edge 253 ps, −14 to −28 ps | The series pfets slow both paths. |
| 6. Helper nfets on the sense nodes, plain output devices | Probe, ss, 125 °C | Worse edge 227 ps, −15 to −20 ps | Kept. The offset is set by the pull-up width (about 11 ps a micron) and the code dependence by the `comp` inverter: with a 4 µm pfet rise minus fall moved by 9 ps from code 0 to 63, with 2.5 µm by 2.5 ps. |
| 7. Candidate with steering pfets of 1.5 µm | Segment bench, ss | Worse edge 212.6 and 217.5 ps (−40 and 125 °C), fine span 4.85 and 3.57, rise minus fall 8.8 and −5.2 ps, lock step 16.0 and 9.8 ps | The steering pfet could not carry the code-0 tail current, the tail dropped into triode while idle and codes 0 to 16 gave nearly one delay (codes 15 and 16 both 170.8 ps in the code-step bench at tt). |
| 8. The same on the code-step bench | Code-step bench, tt | 12.2 ps | The nfet isolation of attempt 2 had a time constant of several nanoseconds, which filtered the DAC's leg charge. |
| 9. Steering pfets of 3 µm, isolation by 3.4 kΩ of res_high_po | Code-step probe, tt | 32.4 ps | Codes 0 to 31 now spread properly, but the shorter low-pass lets the leg charge through. |
| 10. Isolation by 13.5 kΩ, with and without the dump diode | Code-step probe, tt; probe, ss | 16.0 ps without, 10.9 ps with the dump (40 to 41: 1.2, 44 to 45: 1.1, 15 to 16: 1.7, 31 to 32: 10.9). Rise minus fall −12.8 and −14.6 ps at code 63 | The long time constant keeps the kick of the previous edge on the tail's gate, so rise minus fall follows the code again. |
| 11. 3.4 kΩ with the dump, dump diode 4, 3, 2.4 and 1.6 µm | Code-step probe, tt | 20.1, 17.6, 15.4 and 11.5 ps, all at 31 to 32 | The dump matches `vn` near the carry only when the diode is small. |
| 12. Dump switches as wide as the leg switches (0.42 to 6.72 µm), dump diode 1.6 µm | Code-step probe, tt | 6.8 ps (40 to 41: 2.4, 44 to 45: 0.33, 15 to 16: 2.3, 31 to 32: 6.8) | Narrower dumps load `f5` less, so bit 5 switches with the others. |
| 13. Attempt 12 in the segment bench | Segment bench, tt and ss | Worse edge 233.1 ps at ss, 125 °C. `monotonic` 0 at tt, −40 °C: tap 9, codes 31 and 32 gave 825.2 and 824.1 ps | The fine stage's own output rose by 0.9 ps there (probe). At 20 ps steps the coarse line adds timing noise of a few picoseconds at tap 9, which is larger than the fine step at code 31. |
| 14. Input nfets of 3 µm, `comp` inverter 3 and 1.4 µm | Segment bench, ss, tt and ff; code-step bench, tt and ss | Worse edge 216.1 and 230.2 ps at ss. Code step 7.5 ps at tt, 5.9 ps at ss (40 to 41: 2.9 and 4.0 ps) | Larger steps at the middle codes. An operating point of the stage alone showed the nfet_01v8_lvt dumps failing at ss: with about 0.8 V of gate drive above a dump near 0.9 V, off drains rose to 1.5 to 1.6 V and their legs left saturation. |
| 15. Dumps as pfets on the inverted bits, each as wide as the leg's own switch, inverters with a weak pull-up | Code-step probe, tt; operating point | 3.9 ps (40 to 41: 0.37, 44 to 45: 0.31, 15 to 16: 1.1, 31 to 32: 3.9); 4.2 ps with a 2.4 µm dump diode. Every leg drain sits at 1.0 to 1.25 V, on or off, at tt and both ss ends | Kept. Steady delays do not change, so the segment bench gives the figures of attempt 14 to within 0.05 ps. |
| 16. Fixed leg of 8 units instead of 9 | Probe with the reference trimmed to its bring-up current (about 9.7 µA at ss), then the segment and code-step benches | Attempt 15 with the trimmed reference: worse edge 219.3 and 209.4 ps at ss, 125 and −40 °C, but a fine range of only 281 ps at tap 0 against a 93.8 ps coarse step at 125 °C, 3.0 steps | A stronger bias shortens the ramps. One unit less in the fixed leg widens the range by about a tenth and moves the curve by one code, with 1.4% less current at code 0. Kept. |

The time step matters at this resolution. The probe at tt, −40 °C with a 4 ps step instead of 20 ps moved tap 9 by 17 ps (903.6 to 886.6 ps at code 49), gave a step of 7.4 ps from code 49 to 50 at both taps where the 20 ps step gave 0.0 at tap 9 and 3.7 ps at tap 0, and gave rise minus fall of −3.0 ps at tap 9 where the 20 ps step gave −3.1 and −10.2 ps at codes 49 and 50. So the segment bench's step figures and rise minus fall at tap 9 carry a few picoseconds of numerical error, and the bench needs a finer step before the ±3 ps budget can be judged.

### Segment bench with attempt 16

Schematic, `signoff sim signoff/macrostrobe.toml segment` at each corner (runs seg-ss-5, seg-tt-5 and seg-ff-5), reference at its reset trims. Rise minus fall is the signed figure of largest magnitude over taps 0 and 9 at codes 0, 50 and 63.

| Corner, temperature | delay_min_ps | delay_max_ps | fine_span_steps | edge_skew_signed_ps | lock_step_max_ps | ib_ua | monotonic |
|---|---|---|---|---|---|---|---|
| ss, −40 °C | 216.7 | 1548.0 | 6.15 | +10.5 | 13.9 | 6.90 | 1 |
| ss, 125 °C | 230.9 | 1498.8 | 4.55 | −5.4 | 10.6 | 6.98 | 1 |
| tt, −40 °C | 169.7 | 1169.8 | 5.54 | −10.6 | 17.0 | 9.63 | 1 |
| tt, 125 °C | 185.7 | 1189.2 | 4.23 | −5.0 | 6.5 | 9.68 | 1 |
| ff, −40 °C | 138.8 | 927.7 | 4.75 | −7.7 | 6.3 | 13.57 | 1 |
| ff, 125 °C | 154.4 | 969.7 | 3.78 | −3.8 | 6.9 | 13.56 | 1 |

The stage it replaces gave 298.7 and 283.6 ps, rise minus fall of −44.5 and +54.3 ps and lock steps of 18.9 and 12.8 ps at ss in the same bench (run seg-ss-0). Attempt 15 gave the same figures within 1 ps, except for a narrower range (spans of 5.44 and 4.07 at ss) and lock steps of 14.1 and 8.5 ps at ss and 7.2 ps at tt, −40 °C (runs seg-ss-4, seg-tt-4, seg-ff-4). With a 4 ps step (probe of attempt 14, whose steady delays equal attempt 15's, taps 0 and 9, codes 0, 50 and 63) rise minus fall spans +0.9 to +5.8 ps at ss, −40 °C and −3.9 to +2.1 ps at tt, −40 °C, where the bench's 20 ps step gives +9.9 and −10.2 ps.

The code-step bench now prints the worst figure of each pair as well.

| Run | outside_ps | 40 to 41 | 44 to 45 | 15 to 16 | 31 to 32 |
|---|---|---|---|---|---|
| Code-step bench, tt, attempt 15 (cs-tt-4) | 3.90 | 0.37 | 0.31 | 1.10 | 3.90 |
| Code-step bench, ss, attempt 15 (cs-ss-4) | 4.00 | 0.21 | 0.32 | 1.80 | 4.00 |
| Code-step bench, tt, attempt 16 (cs-tt-5) | 4.00 | 0.30 | 0.27 | 1.20 | 4.00 |
| Code-step bench, ss, attempt 16 (cs-ss-5) | 4.30 | 0.19 | 0.59 | 2.00 | 4.30 |

The stage draws 359 µA from the supply at code 45, 644 µA at code 0 and 221 µA at code 63 at tt (operating point of the stage alone on a 10 µA bias, the bias itself excluded), against 521, 830 and 381 µA for the stage it replaces. One tail is always steered, and at code 0 it carries 3.5 times the 142 µA of the DAC.

### Still missed

| Quantity | Target | Attempt 16 | Run |
|---|---|---|---|
| Rise minus fall, taps 0 and 9 | ±3 ps | −10.6 to +10.5 ps (20 ps step), −3.9 to +5.8 ps (4 ps step, ss and tt at −40 °C) | segment bench; probe |
| Minimum delay at ss, worse edge | 220 ps on the schematic | 216.7 ps (−40 °C), 230.9 ps (125 °C) at reset trims; 219.3 ps at 125 °C with the trimmed reference (attempt 15, probe) | segment bench, ss; probe |
| Edge outside the old and new codes' delays | 1 ps | 4.0 ps at tt and 4.3 ps at ss, at the 31 to 32 carry; 1.2 and 2.0 ps at 15 to 16. The LSB steps at 40 to 41 and 44 to 45 are within 0.6 ps | code-step bench, tt and ss |
| Lock step | 8 ps | 13.9 and 10.6 ps at ss, 17.0 ps at tt, −40 °C (tap 9; 11.9 ps at tap 0). With a 4 ps step the tt, −40 °C step is 8.0 ps at both taps | segment bench, ss and tt; probe |
| Power of five segments | 2.8 mW in all | 3.2 mW for the five fine stages alone at code 45 (0.36 mA each at tt) | operating point |

The coarse line's own rise minus fall differs between tap 0 and tap 9 by up to 8 ps (tt, −40 °C, in the coarse-line failure notes under Rise minus fall in the coarse line), so the fine stage alone cannot bring both taps within ±3 ps. The largest legs still move some charge onto `vn` at the carries, through the gate charge of their switches and the short overlap of the two switches of a leg, and the dump diode matches `vn` only near a few codes. Dummy switches on `vn` and a dump regulated to `vn` are the next steps. Cascoded legs would need headroom that the pfet legs do not have, because `vn` sits near 1 V at ss and code 0. Lowering `vn` means wider tails, which load the ramps. The steering costs the most current, so a smaller ramp node (the sense inverters are 3 and 1.5 µm) is where the current can come down.

The input of the stage now presents 7.5 µm of pfet and 5.4 µm of nfet_01v8_lvt gate (comp, precharge, input nfet, steering pfet and the complement helper), where `seg_input_load` copies the old 6.5 µm and 2 µm. Each bit now drives its `vn` switch and a small inverter (0.42/0.5 µm pfet, 0.84 µm nfet) instead of its `vn` switch and a 0.42 µm nfet, so the code register's load is nearly unchanged.

## Fine stage for power and matching

The stage of true and complement ramps drew its standing current whatever it did, and its bias devices were short. We kept its circuit and changed its bias and its ramp nodes:

| Part | Before | Now | Why |
|---|---|---|---|
| DAC unit | 2/2 pfet at 2 µA, 1:1 mirror into `vp` | 2/4 pfet at 1 µA, 2:1 mirror, `vp` 5 µA | half the DAC's standing current at the same current density |
| Fixed leg | 8 units | 12 units | keeps the range near 4 coarse steps at ss, 125 °C |
| `vn` diode | 2.85/0.5 | 4/1.4 | four times the gate area, same length and density as the tails |
| Tails | 10/0.5, 3.5 times 2 µA a unit | 14/1.4, 3.5 times 1 µA a unit | four times the gate area at half the current |
| Ramp devices | precharge 1.5, input 3, steering 3 µm | 0.75, 1.5, 1.5 µm | a ramp node half as large for the halved tail |
| Sense nfet | 1.5 µm | 0.42 µm | lifts the sense threshold, so a ramp ends sooner |
| Tail low-pass | 4 µm res_high_po, 4/3 nfet | 2 µm res_high_po, 3/3 nfet_01v8_lvt | see the kick below |
| Output pull-up | 3.6 µm | 4.5 µm | centres rise minus fall |

Every figure below is from the schematic. "Probe" is as above, now with the segment on its own supply. "Settling probe" is the fine stage alone on the reference at tt, input held low, with the code stepped by 100 ps edges, and gives the part of the step in the tail bias still to come 3 and 10 ns later.

### Power

At tt, 25 °C and 800 MHz, tap 1, code 41 (probe, 10 ps step, supplies split inside the segment), the segment drew 1361 µW before and 1000 µW now. The segment bench's `power_uw` (tap 1, code 50) moved from 1241.4 to 939.7 µW at tt, 25 °C (segment bench, 10 ps step, both versions of the cell in the same bench).

| Supply current at code 41 (µA) | Before | Now |
|---|---|---|
| DAC and `vp` | 148 | 75 |
| Tail steering | 280 | 175 |
| Sense inverters | 46 | 46 |
| Output pair | 28 | 28 |
| Precharge | 28 | 19 |
| Complement inverter | 21 | 14 |
| Pull-up gate | 11 | 13 |
| Fine stage | 561 | 369 |
| Coarse line and output load | 195 | 187 |
| Segment | 756 (1361 µW) | 556 (1000 µW) |

Five segments at the lock codes now take about 4.7 to 5 mW, against the plan's 2.8 mW for five, so the segment misses its share by about 70%. The coarse line alone takes 336 µW of the plan's 560 µW a segment at 800 MHz: its NAND pairs at tap 1 and the segment output switch about 125 fF a cycle. In the fine stage the steered tail is the largest part. It carries 3.5 times the DAC current whether a ramp runs or not, because a ramp runs for 50 to 300 ps of each 625 ps half period. Lowering it further needs a smaller ramp node or a tail that only flows during a ramp, and the minimum delay at ss leaves no room for a slower ramp (attempt 3 below).

### Attempts

| Attempt | Run | Figure | Cause and next step |
|---|---|---|---|
| 1. DAC unit 1 µA, nothing else | probe, ss, 125 °C and tt | worse edge 261.7 ps, span 6.1, 1042 µW at code 41 | Half the tail current on the same ramp node. Halve the node. |
| 2. Precharge, input and steering devices halved, sense nfet 0.42 µm, sense pfet kept at 3 µm | probe | 213.4 ps, span 4.4, 982 µW | Kept. A smaller sense pfet (1.5 µm) cost 40 ps at code 0, because it drives the pull-up gate. |
| 3. Tails and `vn` diode four times the gate area at L = 2.67 µm | probe, ss, 125 °C | 250.8 ps at code 0 | `vn` reached 1.45 V at code 0 and the DAC legs left saturation. At L = 1.4 µm (14 µm tails) `vn` stays at 0.98 V: 223.3 ps, span 5.4. |
| 4. Fixed leg of 12 units | probe | 212.1 ps, span 3.7, code 50 at tt 325 ps | With 8 units the span was 5.3 and code 50 of tap 0 lay past 312.5 ps at tt, so the 800 MHz lock would sit on tap 0 near code 48, where a step is near 8 ps. |
| 5. DAC unit 0.5 µA with tails at 7 times it | probe; code-step bench, tt (run cs-tt-10) | 961 µW; code step 10.8 ps, code 16 faster than code 15 | The settling probe left 17 to 49% of each step 10 ns later. With half the diode current the gm on `vn` could not drive the larger tail gates. Back to 1 µA. |
| 6. Tails 14/1.4 with the earlier low-pass | probe, tt, 25 °C, tap 0, code 48 | rise minus fall −4.4 ps with edges 3 ns apart, −8.7 to −10 ps at 800 MHz | The kick below. |
| 7. Low-pass of 1 µm res_high_po and a 7/7 lvt gate, with a MIM cap on `vn` | probe; settling probe | −5.2 ps at 800 MHz; 17 to 49% of a step left after 10 ns | The gate loads `vn` through the short resistor. Not kept. |
| 8. A stop nfet under each input device, cut by the sensed ramp, and a steering path for the tail once a ramp is sensed | probe, tt, 25 °C, tap 0, code 48 | 355.9 and 356.4 ps at 800 MHz against 356.3 and 362.4 ps at 3 ns | The tails never enter triode, so the kick goes, but both tails were steered at once (1349 µW). With one tail shared by both ramps the middle node of its steering loaded the complement ramp alone (fall 232 ps late at code 63) and the minimum delay at ss rose to 249 ps. Not kept. This is the way to a stage without the kick. |
| 9. Present stage (2 µm resistor, 3/3 lvt gate) | settling probe; probe | at most 3.6% of a step left after 10 ns (the earlier stage 0.2%); −8.3 ps at 800 MHz at tt, tap 0, code 48 (earlier stage −3.0 ps) | Kept. |

### The kick at 800 MHz

Each tail leaves saturation when its ramp is done and re-enters it when its steering pfet turns on at the opposite edge. Its channel charge and drain overlap kick its gate, and the kick grows with the gate area. A longer tail therefore kicks harder, and at 800 MHz the next ramp starts 625 ps later, before the kick has decayed. Both edges of a segment speed up at 800 MHz (by 22 and 17 ps at tt, tap 0, code 48, against 10 and 8 ps for the earlier stage), and not by the same amount, so rise minus fall at 800 MHz is about 5 ps worse than with the earlier stage. A larger gate capacitor holds the kick down but loads `vn`, and the tails then follow a code step slowly (attempt 7). The segment bench's points use edges 3 ns apart and do not carry it. The kick also settles slowly: from the operating point the running delay at 800 MHz grows over about ten cycles, by 27 ps at tap 0, code 50 at tt, so the model's tables are now taken in the settled state (the model's failure notes, section on the first edge). In the mismatch bench, which drives the line as the loop does, the nominal slave's falling edge lies 16.2 ps past a quarter of the master against 7.2 ps with the earlier stage, so the loop's quarter error at tt is likely to grow by about 9 ps. A pull-up narrower by about a micron would recentre the falling edge at 800 MHz but move the segment bench's rise minus fall by about 10 ps the other way.

### Segment bench

Schematic, segment bench at each corner and both temperature ends at its 5 ps step (run seg-5p, 14 CPU minutes for the six runs), reference at its bring-up trims. `power_uw` is at tap 1 and code 50, 800 MHz.

| Corner, temperature | delay_min_ps | delay_max_ps | fine_span_steps | edge_skew_signed_ps | lock_step_max_ps | power_uw | monotonic |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 161.9 | 1158.2 | 5.68 | +7.2 | 8.6 | 920.1 | 1 |
| tt, 125 °C | 182.7 | 1200.5 | 4.66 | −7.8 | 7.9 | 964.8 | 1 |
| ss, −40 °C | 197.9 | 1399.3 | 4.81 | +10.9 | 9.8 | 825.0 | 1 |
| ss, 125 °C | 212.7 | 1409.4 | 3.92 | −8.3 | 8.5 | 867.7 | 1 |
| ff, −40 °C | 144.8 | 990.8 | 6.22 | −4.7 | 7.9 | 1025.3 | 1 |
| ff, 125 °C | 162.6 | 1042.5 | 5.14 | −6.4 | 7.3 | 1093.1 | 1 |

The minimum delay at ss now meets the plan's 220 ps (212.7 ps at 125 °C), where the earlier stage gave 223.6 ps. Rise minus fall lies between −8.3 and +10.9 ps (the earlier stage −5.4 to +11.7 ps in the sign-off run of CI, at a 20 ps step). It falls by about 6 ps from code 0 to code 63 at tap 0, and tap 9 adds 4 to 8 ps of the coarse line's own. The model bench, on this stage (runs model-tt, model-ss, model-ff), locks 800 MHz on tap 1, code 39 at tt, tap 0, code 52 at ss and tap 1, code 49 at ff, with fine steps at the lock of 3.27, 6.89 and 5.43 ps (earlier 7.50 ps at ss), walk steps of at most 0.386 T, lock from reset in 1204 to 1324 cycles and 5.6% of room below the 533 MHz lock at ss.

The code-step bench gives 2.68 ps at tt (40 to 41: 0.16, 44 to 45: 0.44, 15 to 16: 1.26, 31 to 32: 2.68 ps), 1.54 ps at ss and 2.10 ps at ff, all at a 10 ps step (runs cs-tt-10, cs-ss-10, cs-ff-10), and 2.49 ps at tt at the bench's new 5 ps step. The earlier stage gave 4.0 ps at tt, 4.3 ps at ss and 6.7 ps at ff. The smaller switches move less charge at the carries. The row stays missed and waits for the regulated dump.

### Time step of the benches

A row judged in picoseconds must move by less than a tenth of its limit when the bench's step limit is halved. Each pair below is one bench at one corner.

| Bench | Corner | Figure | At the step | At half of it | Moved | Tenth of the limit |
|---|---|---|---|---|---|---|
| segment | ss, 125 °C | delay_min_ps, 10 and 5 ps | 213.58 | 212.72 | 0.86 | 28 |
| segment | ss, −40 °C | delay_max_ps, 10 and 5 ps | 1401.43 | 1399.30 | 2.13 | 51 |
| segment | ss, −40 °C | edge_skew_ps, 10 and 5 ps | 10.48 | 10.89 | 0.41 | 0.3 |
| segment | ss, −40 °C | delay_min_ps, delay_max_ps, edge_skew_ps, 5 and 2.5 ps | 197.91, 1399.30, 10.89 | 197.73, 1398.78, 11.00 | 0.18, 0.52, 0.11 | 28, 51, 0.3 |
| codestep | tt | outside_ps, 10 and 5 ps | 2.675 | 2.488 | 0.19 | 0.1 |
| codestep | tt | outside_ps, 5 and 2.5 ps | 2.488 | 2.400 | 0.09 | 0.1 |

So the segment and code-step benches now run at 5 ps. The 2.5 ps segment run was made at −40 °C only, where 10 ps against 5 ps had moved rise minus fall the most; at 125 °C that pair moved it by 0.06 ps. The mismatch bench's pair is in the mismatch notes.

### Bias mirror for matching

The mismatch bench missed its row by 0.84 ps with this stage, and a sensitivity probe put a third of a segment's delay variance in the bias diode and its 2:1 mirror (12/4 and 6/4, gm/ID 11). Both are now at L = 12 with the same widths, at gm/ID 7, and their share is about 6%. The segment bench at ss (run seg-ss-l12) gives 197.57 and 212.67 ps minimum delay, spans of 4.72 and 3.91, rise minus fall of +10.86 and −8.25 ps, monotonic codes and 829.7 and 868.3 µW at −40 and 125 °C. These match the table above within 0.4 ps and 0.1 in span, except for a maximum delay 7.8 ps shorter and 0.6% more power at −40 °C, where the longer pair's ratio is 1.9% higher. The probe, the operating points over corners and the mismatch run are in the mismatch notes.

### Code register start in the code-step bench

A run of the code-step bench on KLU showed the bench's code register leaving its operating point at code 63, not at the first code (40), for about its first 7 ns at ff on the default solver, and at tt on KLU. The operating point picks the register's latch states, since nothing holds them. At ff this is what set `outside_40_41_ps` (1.77 ps against 0.08 ps with the latches held at code 40 by `.ic` lines), while `outside_ps`, the row's figure, stayed at 2.2 ps because it comes from the carry 31 to 32 (codestep runs at tt, ss and ff on a copy of the bench, schematic). The committed bench does not hold the latches yet, so its pair figure at ff reads the start-up as well as the code step.

## Ideal ties in the dummy input

`seg_input_load` held two ideal 1 MΩ resistors, from the steering pfet's drain to vss and from the helper's drain to vdd, so that the drains its copied gates leave open had a level at the operating point. The specification allows no ideal element in the IP's blocks, and a drawn dummy could not carry them. The unit test `tests/test_cells_ideal.py`, which reads every subcircuit in `cells/` for ideal elements, failed on the two resistors. Each drain now follows `comp` through a 0.42/1 nfet whose gate is on vdd, as the stage's `tailt` and `sensec` follow the input's complement. Left open, the drains floated 0.22 V above vdd (steer) and 0.14 V below vss (sense) at tt.

A probe deck outside the project's benches compared the forms (`signoff sim` of a temporary configuration at tt, ss and ff, schematic, ideal 9.8 µA bias to each fine stage). Five segments at tap 0 and code 0 ran at 800 MHz, each driven as in the segment bench and loaded by a replica, 5 fF of route on its output and on the replica's, and either a real next segment (tap 0, code 40, itself loaded as in the line) or one form of the dummy. The table gives the 14th rising and falling delays in ps.

| Load | tt | ss | ff |
|---|---|---|---|
| real next segment | 155.83 / 151.76 | 199.26 / 195.36 | 128.14 / 126.00 |
| dummy with the 1 MΩ ties | 160.79 / 155.77 | 205.31 / 200.70 | 132.14 / 129.14 |
| dummy with open drains | 160.81 / 155.83 | 205.34 / 200.77 | 132.16 / 129.18 |
| dummy with drains following comp (now) | 160.79 / 155.86 | 205.31 / 200.77 | 132.15 / 129.23 |
| dummy with drains on their sources (attempt 1) | 160.90 / 155.82 | 205.44 / 200.79 | 132.23 / 129.17 |

Attempt 1 tied both drains to their own sources. In the sign-off run of CI on a clean clone at commit 33d891f it broke `lock_code_agreement` at tt (2 codes against 1), with every other row as before. The model's tables come from a segment loaded by `seg_input_load`, and its rising table rose by 0.12 ps a segment. That put the model's master at tap 1, code 35 at 1252.03 ps, 0.16 ps above the detector's threshold (1250 ps plus its 1.875 ps offset), so the model's lock moved from code 36 to 35 and its first reversal from 35 to 34, while the transistors still reversed at 36. Loop runs at tt of the three other forms (`signoff sim signoff/macrostrobe.toml loop --corner tt` on copies of commit 33d891f, schematic) put that master at 1251.56 ps (1 MΩ ties), 1251.65 ps (open) and 1251.55 ps (following comp), and gave the transistors and the model the same codes in every logic cycle as the 1 MΩ ties, reversing at 36 and 35 (1 code apart). Quarter errors were 10.22, 10.25 and 10.32 ps. In the sign-off run of CI at commit fb6dd6e, with the drains following comp, every met row held, `quarter_mismatch` came inside its limit (the mismatch notes), and power at tt rose by 0.07 mW to 10.82 mW, the switching of the copied drains.

Every form of the dummy loads its driver 3.1 to 6.2 ps more than a real next segment. The model's tables carry that excess in each of the four master segments, while the transistor line has it only in segment 4, about 12 to 15 ps on the master at tt. The runs above put the line's master 13 to 26 ps below the model's at codes 36 and 37, so `lock_code_agreement` sits at its limit at tt.
