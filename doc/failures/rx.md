# rx and path bench: failures met

All figures are schematic, from the path bench run in ngspice at 800 MHz unless a rate is given.

## Path bench ran its transient twice

The first deck had `run` in its `.control` block next to the `.tran` line, so ngspice ran the analysis twice. On the second pass the `param` measures (`duty_pct`, `insertion_ps`) printed `failed`, which voids the run. The control block now only sets `num_threads`, and the batch `.tran` runs once.

## clk duty spread over the corners

With Wp/Wn = 3 in the input inverter the clk duty was 49.49% at ss 125 °C and 49.48% at ss −40 °C (1.71 V), against 50.15% at ff −40 °C. The rising clk edge was 6 ps later than the falling one at ss, and most of that comes from the input inverter, which sees the slow pad edges. Wp/Wn = 2.5 moved every corner up by about 0.5%, and 2.75 centres them. The clk duty is now 49.75 to 50.34% over tt, ss and ff, both rates, both temperature ends and the ss −40 °C and ff 125 °C (1.71 V) crossings.

## rclk driver sized for the wrong load

The first rclk branch was sized for about twelve flop clock inputs (60 fF with the route), so it drove 25% wider devices than clk and its edges came 12 ps after clk. Both pd and div8 buffer rclk with a local inverter, so the real load is two inverters (about 13 fF) and the route. The rclk branch is now a copy of the clk branch, and rclk leads clk by 7 ps at tt.

## Falling clk edge too soft for the fine stage

In the hold runs of the loop bench the slave's falling edge lay 18.5 to 24 ps behind T/4 at tt and 22 to 35 ps at ff, while its rising edge was within a few picoseconds (runs in the loop-run notes, under hold runs from an operating point solved without bypass). The segment bench gave only 5 to 10 ps of rise minus fall at tt. The difference is the driver. The segment bench takes its input from a segment's output cell, but the slave and the first master segment take theirs from clk, and the fine stage's complement path starts one inverter later than its true path, so it loses more on a soft falling edge.

We measured the slave segment's fall minus rise at tap 1, code 35, at 800 MHz, with the segment bench deck driven through rx instead of its output cell (probe decks of the segment bench, schematic before the first coarse step was resized). Driven by a segment's output cell, as the segment bench does, the same point gave 0.0 ps at tt and 125 °C, against 11.9 ps through rx.

| rx output stage | tt, −40 °C | ss, −40 °C | ss, 125 °C | ff, −40 °C | clk duty, over the four |
|---|---|---|---|---|---|
| nfet 3 µm (before) | 26.3 | 26.7 | 13.6 | 21.7 | 49.6 to 50.0% |
| nfet 5 µm | 18.8 | 16.2 | 4.4 | 16.0 | 47.2 to 48.0% |
| nfet 8 µm | 16.2 | 11.4 | 0.5 | 14.0 | 45.2 to 47.4% |
| nfet 8 µm, common-stage nfet 0.75 µm | 18.7 | 12.9 | 2.2 | 14.5 | 49.4 to 49.5% |

With the 8 µm nfet alone the sampler duty fell to 44.5% at ss (path bench), and narrowing the output buffer's third-stage pfet to 9 µm brought it back only to 47.2%. Weakening the rclk and clk branches' third-stage pfets instead softened the edge again (28 ps at tt, −40 °C, for a 1 µm pfet). The common stage's nfet now delays the falling edge before the wide nfet sharpens it. At 0.75 µm the sampler duty was 50.7 to 51.8%, but the reference's duty in the harmonic bench fell by 1.3 to 1.6% (44.1 and 52.1% for the 46% and 54% inputs at ss), and the check misread the 54% case at ss. At 0.65 µm the harmonic bench reads every case right at tt, ss and ff (reference duties 45.6 and 53.6% at tt and ss), and with the output buffer's third-stage pfet widened from 13.5 to 16.5 µm the sampler duty is 51.1 to 52.3% at tt and ss, both rates (path and harm benches, `signoff sim`).
