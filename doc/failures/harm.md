# harm: failures met

The harmonic check samples the detector's reference (pdref) with segment 2's spare replica output (r2), once on each edge. h0 is pdref at the r2 rise and h1 the complement of pdref at the r2 fall, so both read 1 when the master lies below T. The two thresholds sit at a master of 2·D·T (h0, rising master) and 2·(1−D)·T (h1, falling master), where D is the reference's duty. Each flop is a TSPC stage with a keeper and a static output, as in the detector's word register.

dll_ctrl reads the pair at the walk's first point (tap 0, fine 0). Both 0 flags a harmonic, both 1 lets the walk go on, and where they disagree the detector's first vote decides (late means above T). Read that way the check does not depend on the duty. An in-range master can only read 0 0 when the mean of its rising and falling masters exceeds T, and a master between T and 2T can only read 1 1 when that mean lies below T, whatever D is. A disagreement spans the masters between the two thresholds, and there the vote is right for any duty from about 33% to 67%. What the duty cannot cancel is an offset that moves both thresholds the same way, which the samplers and the replica loads can give (see below).

Figures are schematic. Bench figures come from the harm bench (`signoff sim signoff/macrostrobe.toml harm --corner C`, or `crossings/macrostrobe.toml` for a crossing) at 800 MHz, with rx, segment 1, segment 2 and the reference replica biased from the reference. The sampler offsets come from a walk probe outside the project's benches (described below).

## First cuts

The first cuts were judged by a probe deck of the cell alone at tt, in which r2 and pdref come through replicas and pdref's period is 2 ps shorter than r2's, so the edges walk past each other.

| Cut | h0 offset | h1 offset | Harm bench at tt (46% and 54% input, master near T) |
|---|---|---|---|
| Flops on refb, clocks two and one inverters deep | 24 ps late | 60 ps early | 54%: h1 read 1 where the edges said 0 (master 1314 ps rising, 1414 ps falling) |
| Both flops take a rising d, clock one inverter ahead of data | 30 ps early | 14 ps early | 46%: h0 read 1 where the edges said 0 (master 1187 ps rising, 1316 ps falling) |
| As above, ckr and ckf drivers halved, one gate load on ckr | 4 ps early | within 2 ps | both right, harm_duty 1 |

Offsets are in r2 time, so a master threshold moves by twice as much.

The first cut fed both flops from the inverted reference. At h1's threshold the reference rises, so d falls and node a must rise through the two series pfets of the input stage. That took about 60 ps of setup at tt, against a few picoseconds for a falling a. Since then each flop sees a rising d at its own threshold: h0 takes the reference through three inverters and h1 through two, and both flops invert.

## Crossing ss_cold, received duty

At ss, 1.71 V and -40 °C the receiver turned the 46% and 54% inputs into 44.9% and 52.9%. The rising-edge threshold 2·D·T then fell to 1122 ps, below the bench's 1181 ps master, and harm_duty read 0 there (crossing run made before the receiver and the first coarse step changed). The design as it stood at the start of this work gave harm_duty 1 at ss_cold, with 45.1% and 53.1% at pdref and the master near T at 1222 ps rising and 1263 ps falling (harm bench at ss_cold, receiver driving the segments directly). The rest of this note is about what that rerun did not show.

## Drive through a segment output stage

With segment 1, the slave and the reference replica each driven through a segdrv (a copy of a segment's output stage, loaded by a segment input and a replica), the bench's near-T case at ss read wrong. At a 54% input (53.4% at pdref) the master was 1180 ps rising and 1193 ps falling. r2 fell 14 ps after pdref rose, so h1 should have read 0, and it read 1, which made harm_duty 0 at ss (tt and ff still 1). The logic's read was still right there (1 1 with a master below T), but the sample disagreed with its own edges, so we measured the offsets.

## Sampler offsets

The walk probe drives two segdrvs from 50 Ω sources with 60 ps edges, one at 1.25 ns and one 2 ps shorter, each loaded by a segment input and feeding a replica. One replica output is r2 and the other pdref, which carries the detector's input and dummy gates. The skew walks from +60 to -60 ps, and the offset of each flop is the skew (pdref edge minus r2 edge, both at half supply) at which its output flips, so a threshold in master terms moves by minus twice the offset. The thresholds are only right in terms of the detector's own master when r2's replica switches like pdref's, so the offsets below are referred to an r2 replica with pdref's load.

The offsets matter through their sum S = h0 + h1. If S is negative, both thresholds lie above T for some received duty near 50%, and a master up to |S| above T reads 1 1, which lets the walk lock at 2T. If S is positive, a master up to S below T reads 0 0 and is flagged.

| Cell | tt | ss | ff | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| Landed cell, h0 / h1 / S (ps) | -23.7 / -31.4 / -55.1 | -43.5 / -55.5 / -99.0 | -15.2 / -21.8 / -37.0 | -34.3 / -42.7 / -77.0 | -18.7 / -30.4 / -49.1 | not run | not run |
| Present cell, h0 / h1 / S (ps) | -9.5 / 16.5 / 7.0 | -15.3 / 12.5 / -2.8 | -9.2 / 15.9 / 6.7 | -12.0 / 11.2 / -0.8 | -10.6 / 21.5 / 10.9 | -15.3 / 12.5 / -2.8 | -9.2 / 15.9 / 6.7 |

The landed cell had two faults that add. Both flops sampled early (at the replica outputs -10 and -15 ps at tt, -27 and -34 ps at ss), and r2's replica drove only the two clock inverters, so it switched 11 to 22 ps ahead of pdref's, whose load is the detector's input and dummies. At ss a master up to 99 ps above T could read 1 1 with a received duty near 50%. No bench case sat there: the above case is at 1.5 T and the duty cases lie below T.

Attempts on the sampler, offsets at the replica outputs (before the r2 load was matched), tt / ss / ff:

| Cut | h0 (ps) | h1 (ps) | Result |
|---|---|---|---|
| Landed cell | -10.2 / -26.9 / -4.1 | -14.9 / -33.7 / -8.4 | both early, worst at ss |
| Data inverters after refb at 0.84/1.68 | -4.2 / -10.9 / -2.1 | -18.8 / -39.7 / -10.4 | h0 mended, h1 worse |
| Wider clock drivers (0.65/1.3), no gate load | -39.5 / beyond -60 / -27.2 | -30.1 / beyond -60 / -17.5 | wrong way |
| Wider input nfet in the flop (0.84) | -16.2 / -30.9 / -8.1 | -14.9 / -27.7 / -6.4 | the wider gate slows d |
| Gate loads of 0.65 and 1.0 um on ckf | -4.2 / -10.9 / -2.2 | -0.9..11.1 / -17.7..-5.7 / 7.6..15.6 | h1 moves 21 to 25 ps between ss and ff, mostly with temperature |
| h1's clock three inverters deep, 0.42/0.84 | 4.3 / 0.2 / 3.9 | 37.6 / 37.5 / 33.7 | h1 tracks within 4 ps, but samples late |
| Same, tapered to 1/2 and 2/4 um, own first inverter, 1 fF wire a node | -2.8..-11.2 / -8.7..-16.7 / -1.8..-8.6 | 10.7..12.7 / 2.5..8.5 / 11.8..13.1 | S within about 10 ps here, but r2 still 9 to 16 ps ahead of pdref |
| Present cell, with a 6 um dummy gate on clk | -9.5 / -15.3 / -9.2 | 16.5 / 12.5 / 15.9 | replicas match within 0.5 ps, S -2.8 to 10.9 over all seven corners |

In the present cell h1 has its own clock chain from clk, three inverters of 1.3/2.6, 1/2 and 2/4 um, because its flop samples later on a slow clock edge and the delay of that edge follows temperature differently from the data inverters. h0 keeps two inverters on its clock and three on its data. A 6 um nfet dummy on clk brings r2's load up to pdref's, after which the two replicas switch within 0.5 ps of each other on both edges at every corner. The offsets then stand at -9 to -15 ps (h0) and +11 to +22 ps (h1), and S at -2.8 to +10.9 ps. S is largest at ff_hot_low, where a master up to 11 ps below T could be flagged, and the shortest master there is 656 ps at 800 MHz. At the slow corners, where the shortest master can come near T, |S| is at most 2.8 ps.

The cell draws 174 µW at tt and 800 MHz on its own supply in the probe, against 111 µW before, because h1's clock chain toggles wide gates every cycle. The 6 um dummy adds to the replica's own load.

## Slower line and a master just above T

The bench stands in for a line 1.3 times slower than its schematic with codes. It takes the first code whose rising master reaches 1.35 times the shortest one on the first cycle, which comes out at 1.31 to 1.34 times on the third, and runs it at 46%, 50% and 54% input. The check sees only the edge times of r2 and pdref, and r2's edge is set by cell 0's return NAND and the replica whatever the code, whereas wiring load on the segment's inner nodes would mean editing the segment cell. Note that a line slowed by extraction would also scale the segment's rise-minus-fall skew, which the codes do not. A further case takes the first code past 1.04 T (it lands at 1.02 to 1.04 T) at a 50% input and must be flagged. Both are read as the logic reads them: steady outputs, the pair combined with the detector's first vote (pdref's level at the master's rising edge, the master being twice the half measured between the segment outputs), and the right answer is a master above T. The slow cases also require each sample to equal what its edges say. The case just above T does not, because there both thresholds lie within the samplers' offsets of the master by design.

| Corner | Shortest master (ps) | Slower line, master at 50% (ps) | Slower line h0 h1 at 46 / 50 / 54% | pdref duty at 46 / 50 / 54% input | Just above T, master (ps) and read |
|---|---|---|---|---|---|
| tt | 662 | 876 | 11 / 11 / 11 | 45.6 / 49.6 / 53.6 | 1271, 0 0, flagged |
| ss | 836 | 1112 | 11 / 11 / 11 | 45.4 / 49.4 / 53.4 | 1281, 0 0, flagged |
| ff | 565 | 744 | 11 / 11 / 11 | 45.8 / 49.8 / 53.8 | 1281, 0 0, flagged |
| ss_cold | 810 | 1065 | 11 / 11 / 11 | 45.1 / 49.1 / 53.1 | 1288, 0 0, flagged |
| ff_hot_low | 656 | 877 | 11 / 11 / 11 | 46.0 / 50.0 / 54.0 | 1277, 0 0, flagged |
| ss_passives_low | 836 | 1120 | 11 / 11 / 11 | 45.4 / 49.4 / 53.4 | 1294, 0 0, flagged |
| ff_passives_high | 561 | 733 | 11 / 11 / 11 | 45.8 / 49.8 / 53.8 | 1272, 0 0, flagged |

harm_below, harm_above, harm_duty, harm_slow and harm_near_above are 1 at all seven corners (present cell, bench as committed). Even 1.3 times slower, the shortest master at 800 MHz stays 125 ps or more below T (ss_passives_low at 46%), so the slower line reads 1 1 and never comes near a threshold. The landed cell in the present bench at ss gave harm_duty 0 (54%: 1 1 at a master of 1189 ps rising and 1211 ps falling) and harm_near_above 0 (1 1, not flagged, at a master of 1281 ps rising), with harm_below, harm_above and harm_slow at 1.

## Segment skew moves h1

h1 samples on the falling edge, so its threshold is in terms of the falling master. When the segments ran their falling edge 25 to 33 ps behind the rising one at tt, the master fell 100 to 130 ps behind, and h1's threshold at a 46% reference was about 1220 ps of rising master, below T. With the drives now equal the master's rise-to-fall difference is within 40 ps at every corner of the bench (at codes near T), and the logic's read with the detector's vote covers the disagreement, but the segment's rise-to-fall skew row (within ±3 ps) is still what keeps both thresholds where the duty puts them.

## Output near a threshold

When r2 and the reference cross within a few picoseconds, node b of the flop stops at about 1 V and the output takes up to 600 ps to resolve (probe at tt). The logic must take harm0 and harm1 through its own synchronizer before it reads them.

## Probes on the wrong edge

With the fine stage at half its standing current, `harmonic_slow_line` and `harmonic_near_above` read 0 at tt, ss and ff in the sign-off run of CI, although the check itself read every case right. The searches had placed the cases short of where they aim: the slower line came to 1.27 times the shortest master and the master near T to 1236.8 ps (harm bench at tt, schematic). Each probe asked whether segment 2's first rising edge from the operating point came before its target, while the full run reads the third cycle, and the settled fine stage is about 5% faster there than on its first edge.

The probes then read the level of segment 2's output at the target on the third cycle. That mended tt (1.35 times and 1305.9 ps), but at the ss_cold and ss_passives_low crossings the duty and slower-line cases landed on masters of 3.5 to 3.8 ns, because by the third cycle an earlier pulse can hold the output high, and the searches walked the taps up. The probes now take the time of segment 2's third rising edge itself and read late when it does not come within the run (`proberise`, in the bench's `may_fail`). Every harmonic row is then met at tt, ss, ff and the four crossings, with the slower line at 1.35 to 1.37 times the shortest master and the master just above T at 1300 to 1306 ps (harm runs harm3 and harm4, schematic).
