# Crossings

The corners of CI hold process, supply and temperature together (slow, low and hot; fast, high and cold). The crossings pull them apart: slow devices cold, fast devices hot on a low supply, and the passives against the transistors. `make crossings` runs each block's shortest bench at each of them with `signoff sim crossings/macrostrobe.toml BENCH --corner C`, outside CI. The configuration includes the sign-off one and adds four corners.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ss_passives_low | ss | 1.71 V | 125 °C | low |
| ff_passives_high | ff | 1.89 V | -40 °C | high |

The segment and path benches run at both temperature ends and both rates whatever the corner's own temperature, as they do in CI, so their two temperature rows differ only in devices, supply and passives from the CI corners.

## Results

Every figure is from the schematic, with the fine stage of true and complement ramps and the reference at the trims that the bias include finds at each corner. The table predates the resized first coarse step and the receiver's sharper falling clk edge, and only the word-gap bench has been rerun since (ss_cold and ss_passives_low).

| Row | Unit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| code_step | ps | 7.287 | 3 | 2.6 | 4.8 |
| harmonic_below | | 1 | 1 | 1 | 1 |
| harmonic_above | | 1 | 1 | 1 | 1 |
| harmonic_duty | | 0 | 1 | 1 | 1 |
| iref_temperature | % | 1.752 | 1.768 | 1.609 | 1.775 |
| iref_settling | ns | 167.5 | 174.3 | 262.6 | 196.2 |
| duty_cycle rate_mhz=533 | % | 51.28 | 51.4 | 51.3 | 51.55 |
| duty_cycle rate_mhz=800 | % | 52.81 | 52.45 | 52.34 | 52.76 |
| insertion_delay rate_mhz=533 | ps | 471.1 | 387.1 | 494.8 | 311.9 |
| insertion_delay rate_mhz=800 | ps | 470.8 | 386.5 | 494.5 | 311.4 |
| segment_delay_min temp=-40 | ps | 213.7 | 163.3 | 213.7 | 148 |
| segment_delay_min temp=125 | ps | 224.8 | 178.3 | 224.8 | 166.6 |
| segment_delay_max temp=-40 | ps | 1397 | 1118 | 1388 | 1047 |
| segment_delay_max temp=125 | ps | 1382 | 1121 | 1375 | 1069 |
| fine_span temp=-40 | | 4.505 | 5.471 | 4.346 | 6.681 |
| fine_span temp=125 | | 3.363 | 4.267 | 3.284 | 5.162 |
| edge_skew temp=-40 | ps | 12.71 | 4.989 | 11.09 | 4.76 |
| edge_skew temp=125 | ps | 5.663 | 4.169 | 5.393 | 4.287 |
| segment_monotonic temp=-40 | | | | 1 | 1 |
| segment_monotonic temp=125 | | | | 1 | 1 |
| word_gap | ns | 5.107 | 5.326 | 5.379 | 5.299 |

## What misses

Two rows miss at every corner, in CI as here: `edge_skew` (rise minus fall, 4.2 to 12.7 ps against 3) and `code_step` (2.6 to 7.3 ps against 1). Both stand in `signoff/pending` with the CI corners' figures. The crossings added three findings, of which the word gap is mended.

- **Harmonic check at ss_cold.** `harm_duty` is 0: with the received clock at 46% and 54% the check misreads the master near one period. The receiver there turns the 46% and 54% input into 44.9% and 52.9%, so the rising-edge sample's threshold, 2·D·T, falls to 1122 ps, below the 1181 ps master of the bench's duty case. The check holds at ss, tt and ff in CI and at the other three crossings.
- **Word gap at ss_passives_low.** The bench first stopped with "no word change before a ctl_clk rise at rate a". Its master copy ran 200 ps either side of a point 300 ps after the pad edge, and at ss the receiver path lags the kit buffer that stands for segment 4 by only about 56 ps at the detector, so both skews came out late (445 and 43 ps) and no decision changed. The pattern now runs 200 ps either side of a point 150 ps after the pad edge, and the bench prints the skews that the detectors see. A rerun gave 5.379 ns at ss_passives_low and 5.107 ns at ss_cold (both `signoff sim`, late and early skews about +295 and -105 to -130 ps).
- **Code step at ss_cold** is the largest of all, 7.3 ps on the carry 31 to 32, because the dump's level departs furthest from vn when the devices are slow and cold.

The segment_monotonic row was added after the first two crossings had run, so it has figures at the passives crossings alone. The fine range and the minimum delay keep their margins everywhere: fine_span is 3.28 at its lowest (ss_passives_low, 125 °C) and the shortest-code delay 224.8 ps at its highest (ss, 125 °C).
