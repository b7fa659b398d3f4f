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

Every figure is from the schematic, with the reference at the trims that the bias include finds at each corner. The iref, segment, code-step, harm and path benches ran at commit 346c464 (the segment drawn and its estimated wire loads gone from the schematic, the trim search with the bench's own supplies at 0 V), with the commands of `make crossings` (`signoff sim crossings/macrostrobe.toml BENCH --corner C -j 1 --out build/crossings/BENCH-C`), one bench and corner a process and eight side by side. The word gap is from its own runs after the word load moved (last paragraph). Against the runs at commit 308d976, before the segment was drawn, the minimum delay came out 1 to 4 ps shorter, the maximum delay 34 to 64 ps shorter, `fine_span` 0.12 to 0.27 coarse steps wider, and the code step at ss_cold 5.08 ps against 5.33.

| Row | Unit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| segment_delay_min, worse of −40 and 125 °C | ps | 208.7 | 166.2 | 208.7 | 162.3 |
| segment_delay_max, worse of −40 and 125 °C | ps | 1327.1 | 1034.7 | 1316.3 | 962.1 |
| fine_span, lower of −40 and 125 °C | | 4.04 | 4.72 | 4.02 | 5.50 |
| edge_skew, worse of −40 and 125 °C | ps | 11.14 | 6.52 | 11.11 | 8.14 |
| segment_monotonic | | 1 | 1 | 1 | 1 |
| code_step | ps | 5.08 | 1.20 | 1.35 | 1.90 |
| word_gap | ns | 8.904 | 9.081 | 9.168 | 9.004 |
| iref_temperature | % | 1.76 | 1.77 | 1.61 | 1.78 |
| iref_settling | ns | 168.5 | 175.3 | 262.6 | 196.2 |
| duty_cycle, worse of 533 and 800 MHz | % | 46.74 | 48.62 | 48.28 | 48.29 |
| insertion_delay, 533 MHz | ps | 589.8 | 473.4 | 617.4 | 378.6 |
| harmonic_below, above, duty | | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| harmonic_slow_line (line against the shortest master) | | 1 (1.35) | 1 (1.36) | 1 (1.35) | 1 (1.35) |
| harmonic_near_above (master just above T) | | 1 (1311.0 ps) | 1 (1300.7 ps) | 1 (1303.8 ps) | 1 (1302.1 ps) |

The segment bench runs at both temperature ends whatever the crossing's own temperature, so its ss_cold figures equal those of the CI corner ss, which differs from ss_cold in temperature alone.

## What misses

Two rows miss at every crossing, as they do at the CI corners: `edge_skew` (rise minus fall, 6.5 to 11.1 ps against 3) and `code_step` (1.20 to 5.08 ps against 1, worst at ss_cold on the carry 31 to 32, while the steps 40 to 41 and 44 to 45 leave 0.14 and 0.71 ps there). Both stand in `signoff/pending` and wait for a fine stage symmetric by construction and the regulated dump.

The harmonic check misread nothing once its probes read the right edge, here and at tt, ss and ff (1.35 to 1.36 times the shortest master for the slower line, 1301 to 1311 ps for the master just above T). With the fine stage at half its standing current, the first edge from the operating point runs slower than the third, and the first probes, which read the first edge, put the slower line at 1.27 times the shortest master and the master near T at 0.99 T at tt. Probing the level of segment 2's output at the target on the third cycle then failed at ss_cold and ss_passives_low: by the third cycle an earlier pulse can hold the output high, so the searches walked up to taps 7 and 8 and the duty and slower-line cases ran on a master of 3.5 to 3.8 ns (run of commit 72c2c65). The probe now takes the time of the third rising edge itself and reads late when the edge does not come within its run.

The duty at the samplers comes to 46.74% at ss_cold and 800 MHz (46.81% at commit 308d976), within the 46 to 54% of the specification by 0.7%, its least margin anywhere. The reference's settling, 262.6 ns at ss_passives_low, keeps half its limit.

The word gap was run again at every crossing after the word load moved one input cycle after the ctl_clk rise (runs wg-ss_cold, wg-ff_hot_low, wg-ss_passives_low and wg-ff_passives_high, schematic, `signoff sim crossings/macrostrobe.toml wordgap --corner C -j 1` on the working tree of that change); the table gives those figures, against 5.108, 5.300, 5.379 and 5.223 ns with the load on the ctl_clk fall. The detector's offset there is 1.0 to 1.6 ps.
