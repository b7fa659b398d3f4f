# harm: failures met

The harmonic check samples the detector's reference (pdref) with segment 2's spare replica output (r2), once on each edge. h0 is pdref at the r2 rise and h1 the complement of pdref at the r2 fall, so both read 1 when the master lies below T. The two thresholds sit at a master of 2·D·T (h0, rising master) and 2·(1−D)·T (h1, falling master), where D is the reference's duty. Each flop is a TSPC stage with a keeper and a static output, as in the detector's word register.

Figures are schematic. The bench figures come from the harm bench (`signoff sim` at 800 MHz, rx and two segments biased from the reference), the sampling offsets from a probe deck of the cell alone at tt, in which r2 and pdref come through replicas and pdref's period is 2 ps shorter than r2's, so the edges walk past each other.

| Cut | h0 offset | h1 offset | Harm bench at tt (46% and 54% input, master near T) |
|---|---|---|---|
| Flops on refb, clocks two and one inverters deep | 24 ps late | 60 ps early | 54%: h1 read 1 where the edges said 0 (master 1314 ps rising, 1414 ps falling) |
| Both flops take a rising d, clock one inverter ahead of data | 30 ps early | 14 ps early | 46%: h0 read 1 where the edges said 0 (master 1187 ps rising, 1316 ps falling) |
| As above, ckr and ckf drivers halved, one gate load on ckr | 4 ps early | within 2 ps | both right, harm_duty 1 |

Offsets are in r2 time, so a master threshold moves by twice as much.

## Setup of a rising a

The first cut fed both flops from the inverted reference. At h1's threshold the reference rises, so d falls and node a must rise through the two series pfets of the input stage. That took about 60 ps of setup at tt, against a few picoseconds for a falling a. Now each flop sees a rising d at its own threshold: h0 takes the reference through three inverters and h1 through two, and both flops invert.

## Clock against data depth

With the fast input polarity the flops sampled early by about one inverter delay, because the data chain is one inverter longer than the clock chain for h0 and the clock chain is one shorter for h1. The parity of each chain is fixed by the polarity, so we slowed the clock drivers instead (half-size drivers on ckr and ckf, one extra gate load on ckr).

## Segment skew moves h1

h1 samples on the falling edge, so its threshold is in terms of the falling master. The segments in the tree today run their falling edge 25 to 33 ps behind the rising one at tt, so the master falls 100 to 130 ps behind. In terms of the rising master, h1's threshold at a 46% reference is then about 1350 − 130 = 1220 ps, below T, and a master between 1220 and 1250 ps at the minimum-delay point reads 0 0 although it is in range. It does not happen with the shortest masters of the schematic (716 ps at tt, 966 to 987 ps at ss at 800 MHz), but it leaves little margin once extraction adds its 10 to 25%. The segment's rise-to-fall skew row (within ±3 ps) removes it. The bench searches the code at which the mean of the rising and falling masters is T, so both duty cases keep margin on each threshold.

## Output near a threshold

When r2 and the reference cross within a few picoseconds, node b of the flop stops at about 1 V and the output takes up to 600 ps to resolve (probe at tt). The logic must take harm0 and harm1 through its own synchronizer before it reads them.
