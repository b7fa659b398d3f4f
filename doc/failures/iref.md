# iref: failures met

All figures are schematic, from the iref bench in ngspice at the corner named, unless another run is given.

## Two-transistor generator gave 0.55 V of forward bias

With a pfet_01v8 diode against a pfet_01v8_lvt zero-VGS pair, both 4/4 µm, VB2 came out at 0.53 to 0.58 V. At 125 °C a 0.5 V forward bias drives tens of µA through the source-well junction of a 100 µm wide xm2 (single-device sweep), so the n-well could not be held. A short diode (L = 0.18) against lvt devices at L = 0.35 brings VB2 to 0.3 to 0.4 V with a few mV of bow over temperature, and that pairing is now used.

## Mirror gate slewed for microseconds

The first output mirror used 2/2 µm units and a 2.5 µA reference branch, so vbp carried about 10 pF and took about 4 µs to come down from vdd after enable. The unit is now 0.5/0.5 µm and the reference branch carries 10 µA (48 units), so vbp settles in about 100 ns at tt. vbpc is clamped to vss while en is low, so its diode pulls it up hard at enable.

## Current of the load capacitor read as a slow drift

Measured through the whole load, ib1 crept by 5% over 2 µs while every node stood still. The creep was trap ringing in the current of the 0.29 pF decoupling capacitor. The bench now measures the diode drain alone.

## dc sweeps after the transient found a wrong state

When the TC search ran after the transient, every dc point sat near 35 µA and all 16 codes read about 30%. The same sweep before the transient reads the right current. The search now runs first.

## Corner supply overridden by the bench

The bench had its own `.param vdd=1.8` after the line that sets the corner supply, and the later value wins in ngspice, so the first ss run was at 1.8 V. The bench now takes vdd from the corner alone.

## n-well follower drifted at 125 °C

With a one-stage follower (4 µA tail), the forward source-well current of xm2 at 125 °C gave about 10 mV of buffer error, and ib1 fell 8 to 13% at the hot end once xm1 and xm2 were widened. A second stage with an NMOS sink brought the hot-end droop to about 1%. With a 0.13 pF Miller capacitor that buffer rang for about 1 µs after enable, so the capacitor is now 0.8 pF.

## Start-up kick into the generator node

The start-up swing of nb coupled through the buffer input and through the body of xm6 into gen, which carries only nA and took microseconds to recover. xm6 now has its body on its own source, gen has a 0.2 pF capacitor to vdd, and xm1 and xm2 use L = 0.5 to cut their gate area by four.

## Zero-VGS generator lost VB2 at ss and -40 °C

The self-biased pair (xm5 diode against zero-VGS lvt xm6 and xm7) carried 4 pA at ss and -40 °C and 46 µA at ff and 125 °C. At the cold end the simulator's 1 pS across every junction on gen put about 1.7 pA into the node, and VB2 fell 11 mV below its value at -25 °C (ss, code 2). With `gmin=1e-15` in a local copy the droop was gone (VB2 0.307 V at -40 °C), which confirmed the cause, but ss still read 2.5% and ff 4.9% because at the hot end the pair reached moderate inversion and VB2 bowed down by 20 mV. No width satisfies both ends, because the pair's current spans seven decades over corners and temperature. The generator is now a pfet_01v8 diode and a pfet_01v8_lvt follower on fixed always-on currents (0.25 and 0.65 µA), and a 200 to 120 res_xhigh_po divider takes 0.625 of their VSG difference as VB2. Its current no longer moves with temperature, so neither leakage nor inversion level bends it, and the generator draws under 1 µA at every corner.

## n-well buffer offset drifted with temperature

With the generator fixed, vnwb still sat 5 mV below VB2 at -40 °C and 0 mV at 125 °C (tt), which is 1.8% of current. The first-stage output bo1 was set by two NMOS VGS (follower and sink) while the mirror diode bd1 sat one lvt VSG below vdd, so the loads ran at different VSD and the imbalance changed with temperature. The output stage is now a pfet_01v8_lvt at the density of the loads with a fixed 3 µA NMOS sink, and the offset stays under 0.5 mV from -40 to 125 °C.

## TC trim range off the corners' best codes

With 2.5 µm legs on a 20 µm xm5 the best code was 15 at all three corners (tt 2.93%, ss 3.16%, ff 2.95%). Legs of 10 µm moved the best code to 8 and 12 but left the error near 3% with the old buffer. With 20 µm legs and the new buffer the best codes are 8 (tt), 6 (ss) and 10 (ff). Above code 5 the error changes by only 0.2 points, because the trim acts through the logarithm of the width.

## Attempts on the missed limits

All figures are schematic. Rows marked signoff come from `signoff sim` at the corner, rows marked local from the TC search of a local copy of the iref bench (no transient) or a local copy of the signoff deck at the temperature named.

| Row | Corner | Attempt | Figure |
|---|---|---|---|
| iref_temperature | ss | zero-VGS generator, TC range 160 to 640 µm, xm6 80 µm | 12.45% at code 0 |
| iref_temperature | ss | zero-VGS generator, TC range 128 to 1088 µm, xm6 160 µm | 9.15% at code 0 |
| iref_temperature | ss | zero-VGS generator, TC range 64 to 1984 µm, xm6 160 µm | 9.11% at code 2 |
| iref_temperature | ff | zero-VGS generator, TC range 128 to 1088 µm, xm6 160 µm | 6.39% at code 15 |
| iref_temperature | ff | zero-VGS generator, TC range 64 to 1984 µm, xm6 160 µm | 4.93% at code 12 |
| iref_settling | ff | zero-VGS generator | 636 ns |
| iref_settling | ss, -40 °C | zero-VGS generator | 1169 ns |
| iref_temperature | ss | zero-VGS generator with gmin lowered to 1e-15 (diagnosis only, local) | 2.54% at code 5 |
| iref_temperature | ff | zero-VGS generator with gmin lowered to 1e-15 (diagnosis only, local) | 4.93% at code 12 |
| iref_temperature | tt, ss, ff | biased generator, xm6 160 µm, 2.5 µm legs, old buffer (local) | 2.93, 3.16, 2.95% at code 15 |
| iref_temperature | tt, ss | biased generator, xm6 160 µm, 10 µm legs, old buffer (local) | 2.93% at code 12, 3.50% at code 8 |
| iref_temperature | tt, ss, ff | biased generator, xm6 160 µm, 20 µm legs, new buffer (local) | 2.15% at code 8, 2.23% at code 5, 2.03% at code 8 |
| iref_temperature | tt, ss | biased generator, xm6 480 µm (local) | 2.72% at code 6, 3.00% at code 4 |
| iref_temperature | tt, ss, ff | biased generator, xm6 80 µm (current design, local) | 1.80% at code 8, 1.80% at code 6, 1.71% at code 10 |

## Current design

| Corner | ib_ua (trim 16, TC 8) | tc_code | tc_error_pct | settle_ns | power_uw | Run |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 °C | 9.90 | 8 | 1.79 | 131 | 135.0 | signoff |
| ss, 1.71 V, 125 °C | 7.06 | 6 | 1.80 | 232 | 92.9 | signoff |
| ff, 1.89 V, -40 °C | 13.71 | 10 | 1.69 | 223 | 194.4 | signoff |
| ss, 1.71 V, -40 °C | 6.97 | 6 | 1.80 | 108 | 91.2 | local copy of the ss deck |
| ff, 1.89 V, 125 °C | 13.70 | 10 | 1.69 | 122 | 195.4 | local copy of the ff deck |
| ff, 1.71 V, 125 °C | 13.30 | 9 | 1.78 | 147 | 169.4 | local copy of the ff deck |

Both rows are met at every corner and crossing, and the error is under the 2% aimed for. Without the start-up device xsu the bench fails iref_settling as it must: ib1 does not settle within the run at tt and at ss, and takes 1576 ns at ff (local copies). The current before trim still spans -29% (ss) to +38% (ff) about tt. At ss the top current code (63 of 48 units) reaches only 9.3 µA, because the spread of the pfet_01v8 to lvt threshold difference (about ±13% of current) adds to that of the resistor.

## Whole segments as the bench's loads

To make the load follow the cell, every output of the iref bench was first put on a whole segment with its input held low. Each op of the trim search then took about 5.5 s at tt, against 0.4 s with the fine stages alone, because the coarse line's devices go through every Newton iteration too. The bias input is part of the fine stage, so every output now drives a `seg_fine` instance with its input low at fine code 0, on a supply of its own so that power_uw stays the reference's.

## Trap ringing in the fine stage's gate current

With the meter at the fine stage's input, ib1 alternated by about ±7% from one time step to the next under trap, decaying over microseconds, while v(ib1) stood at 0.585 V. The ringing is in the current of the diode's and the 2:1 mirror's gate capacitance, which the meter now carries. settle_ns read the 2000 ns window at tt and ss. The bench now integrates with gear, and the same tt deck settles in 108 ns.

## Slow operating points in the trim search

Most ops of the reference take 400 to 480 Newton iterations. The direct iteration runs out at 100 and ngspice goes on to gmin stepping, whether the temperature moved by 5 °C or 0.1 °C, and a point of a dc temp sweep costs the same. None of a larger itl1 or itl2, noopiter, rshunt or KLU cut the CPU time by more than 12%. The bare core (xm1 to xm4 and the resistor, n-well from a source) converges in 12 iterations a point, so the cause lies in how the core meets the rest of the cell, and we have not found it. In a transient the same cell converges within 4 iterations a step.

The 16 dc sweeps of the earlier TC search took about 55 s of CPU at ss on the reference and five diodes alone. The search in the bias include and in the iref bench now runs one op a point, 25 °C and both ends first, and drops a code as soon as its largest departure passes the best one so far. It picks the same code with the same error as the full sweep (ss: code 6 at 1.75156% both ways) in 66 to 165 ops instead of 544. The current search starts where code 16's current scales to the target and walks until it passes it, which takes 2 to 4 ops.

The include's CPU time is still large in the decks that hold many devices, because every op solves the whole deck. All figures are from ngspice on the schematic, with the bench's own control block taken out where marked.

| Deck | Corner | Ops | CPU of the include |
|---|---|---|---|
| reference and five fine-stage diodes, as the model's bias deck (local) | tt | 69 | 10.6 s |
| reference and five fine-stage diodes, as the model's bias deck (local) | ss | 100 | 19.6 s |
| reference and five fine-stage diodes, as the model's bias deck (local) | ff | 162 | 28.5 s |
| segment bench at 125 °C, its own control block taken out (local copy of the signoff deck) | ss | 101 | 63.6 s |
| mismatch bench, sample 1, its own control block taken out (local copy of a signoff deck) | tt | 66 | 699 s |

A mismatch run of 30 samples would spend about 5.8 hours in the include alone, which CI cannot carry. That bench is not run with the searching include yet.

## Bring-up trims

The include and the iref bench pick the trims that bring-up would set. The TC code comes first, at current code 16, and the current code is then chosen at 25 °C as the one whose ib1 is nearest 9.798 µA, the typical corner's ib1 at the reset trims. The iref bench reports ib_ua and settle_ns at the reset trims, and trim_step_ns for a step of the current code from 16 to 17 while enabled. All figures are schematic, from `signoff sim` of the iref bench and of the segment bench at the corner named.

| Corner | tc_code | tc_error_pct | trim_i_code | ib_ua, reset trims | settle_ns | trim_step_ns | power_uw |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 °C | 8 | 1.75 | 16 | 9.80 | 108 | 11.7 | 133.9 |
| ss, 1.71 V, 125 °C | 6 | 1.75 | 27 | 6.98 | 248 | 17.4 | 92.1 |
| ff, 1.89 V, -40 °C | 10 | 1.67 | 8 | 13.57 | 185 | 8.0 | 192.8 |

In the segment bench at ss the include picked the same codes (current 27, TC 6) at both temperature ends and gave ib1 of 9.62 µA at -40 °C and 9.80 µA at 125 °C. At ff the best TC code leads the next one by only 0.002 points (code 10 at 1.670%, code 9 at 1.672%), about twenty times the spread we saw between decks with different loads, so two decks may still pick different codes there. Without the start-up device xsu (local copy of the tt deck) the bench prints the 2000 ns window for settle_ns and fails iref_settling as it must. The fault was not run at ss and ff.
