# Mismatch bench

The mismatch bench holds the specification's quarter-cycle error from mismatch, 3σ within 15 ps before any trim. It builds the loop's line at the typical corner with the kit's mismatch switched on: the receiver, a master of four segments, the slave, the detector's reference replica and the reference with its five output mirrors. Each of the 30 fixed seeds is one run, and each run finds its own lock, measures, then switches mismatch off and measures the same circuit again.

## Circuit

Every segment input is driven the way the loop drives it. Segment 1 of the master, the slave and the detector's reference replica each take their edge from their own copy of a segment's output stage (`segdrv`), all three fed by the receiver through 50 Ω. Each copy carries what a segment output carries, one segment input and one replica. Segment four drives the detector's clock replica and a dummy segment input, and the slave drives a replica for the output buffer's first stage and a dummy segment input. The reference sits at its reset trims (current 16, TC 8), which is where the bring-up search lands at tt.

The clock runs at 800 MHz and starts high, so the measured rising edge follows a falling edge by half a period, as in the running line and in the model's tables. With only a rising edge from rest, the master locked on tap 0 near code 48, a tap away from the model's lock on tap 1.

## Lock

The master is what the detector sees: the replica of segment four against the reference replica, one period later. The search follows the loop:

1. The walk raises the tap at the walk code (50) until the master is late. It starts at tap 1, because at tt tap 0 is early at code 50 by about five codes.
2. Code 25 of the late tap is read. If it is early, the lock lies between codes 25 and 50. Otherwise code 0 decides, as the loop's read at code 0 does.
3. Inside the bracket the next code is interpolated on 1/(75 − code), since the DAC's current falls by one of its 75 units a code. A code whose master lies within one fine step of the target is the sample's lock.
4. With mismatch off, the nominal circuit starts from the sample's code, jumps to the code that the sample's curve puts nearest the target, and takes the code nearest its own crossing. In every sample of run mm-20-l12 it found tap 1, code 37. Before the bias mirror was lengthened (run mm-20) it found code 36 with its crossing near half way to code 37, and at 10 ps some samples took code 37, whose nominal errors differed by 0.1 ps rising and 0.8 ps falling.

A master later than the end of a run counts as late, with the run's end as its delay, and is never taken as a lock (`tclk` is in the bench's `may_fail` for this). A missing edge anywhere else, or a search that does not close in 8 runs, stops the bench with an error.

## Figures

The error of an edge is the slave's delay on that edge, from its drive's output to its own, less a quarter of the master's rising span (the edge the loop locks). Taking a quarter of the measured master rather than of 1250 ps keeps the lock's place within its fine step out of the error.

| Figure | Meaning |
|---|---|
| `quarter_error_rise_ps`, `quarter_error_fall_ps` | the sample's error on each edge |
| `nominal_error_rise_ps`, `nominal_error_fall_ps` | the same with mismatch off, at the nominal circuit's own lock |
| `mismatch_rise_ps`, `mismatch_fall_ps` | the sample's error less the nominal one |
| `quarter_error_ps` | the mismatch part on the edge of larger magnitude, with its sign; held by the row |
| `whole_error_ps` | the sample's whole error on its edge of larger magnitude, the figure the row held before |

The row used to hold the whole error. That mixes the bench's own systematic error into the spread: every sample's worse edge is its falling edge, which lies 16 ps past a quarter of the master in the nominal circuit, and that offset belongs to the loop's quarter_error row. Each edge's mean and sigma are printed by four stretch rows.

## Results

Schematic, tt, 30 samples, 20 ps step, fine stage with its bias mirror at L = 12 (run mm-20-l12).

| Figure | Mean (ps) | Sigma (ps) | Mean − 3σ | Mean + 3σ |
|---|---|---|---|---|
| Rising edge error | 3.54 | 3.74 | −7.67 | 14.75 |
| Falling edge error | 15.38 | 3.16 | 5.91 | 24.85 |
| Mismatch part, rising edge | −0.68 | 3.74 | −11.89 | 10.53 |
| Mismatch part, falling edge | 1.41 | 3.16 | −8.05 | 10.88 |
| Mismatch part, worse edge (row) | 0.45 | 4.79 | −13.92 | 14.82 |
| Whole error, worse edge (earlier definition) | 15.38 | 3.16 | 5.91 | 24.85 |

The row reads 14.82 ps and meets the specification's 15 ps by 0.18 ps. That is less than the 0.51 ps by which halving the step moved the row in the earlier design (see Time step below), so the row is met without room. No 10 ps run of this design has been made. The nominal errors are +4.22 ps rising and +13.96 ps falling at tap 1, code 37. In 14 samples the rising edge is the worse one, and the two edges' mismatch parts are correlated by 0.60.

Run mm-20, with the bias mirror at L = 4, gave the row −1.19 ps mean and 4.89 ps sigma (−15.84 and +13.47 ps at 3σ), a rising error of 3.73 ps mean and 4.11 ps sigma, a falling error of 15.32 ps mean and 4.02 ps sigma, and nominal errors of +4.65 and +16.16 ps. The same seeds under the earlier definition gave 27.4 ps.

Each edge's sigma fell with the longer mirror, the falling edge's by a fifth, but the row's sigma fell only from 4.89 to 4.79 ps. The mirror is common to both ramps, so taking it out leaves the two edges less alike, and the row's pick of the larger edge with its sign then widens the spread. The mean moved from −1.19 to +0.45 ps, which brought the lower end inside the limit.

## Time step

| Run | Step | Row figure (mean ± 3σ) | Rising sigma | Falling sigma |
|---|---|---|---|---|
| mm-20 | 20 ps | −15.84 / 13.47 | 4.11 | 4.02 |
| mm-10 | 10 ps | −16.35 / 13.92 | 4.24 | 4.33 |

The row's figure moved by 0.51 ps, under a tenth of its 15 ps, so the bench keeps 20 ps. A single sample's figure moved by up to 2.45 ps (1.32 ps sigma over the 30 pairs), so each sample carries about a picosecond of numerical noise. The whole error moved by 2.6 ps, most of it in the nominal falling edge (16.2 against 17.5 to 18.3 ps), which the row no longer holds. Both runs took about 23 CPU minutes on the shared machine.

## Sources of the spread

Before attempt 3 we estimated which devices set a segment's delay spread at the lock. The kit draws each device's threshold with a sigma of A/√(W·L·mult), where A is 5.46 mV·µm for nfet_01v8_lvt and 5.86 mV·µm for pfet_01v8 (nfet_01v8 adds a size factor). A probe deck held one slave segment as this bench drives and loads it (tt, 25 °C, tap 1, code 36, reference at its reset trims, 2 ps step) and moved the threshold of one device at a time by three of its sigmas, through a source in series with its gate. It covered 45 devices: the fine stage, cells 0 and 1 of the coarse line, and the reference's output mirror for that segment. The table gives the delay that one sigma moves and the device's share of the segment's variance, with gm/ID from the operating point.

| Device | Size (µm) | σVT (mV) | gm/ID (1/V) | Rise (ps) | Fall (ps) | Share, rise and fall |
|---|---|---|---|---|---|---|
| `vn` diode | 4/1.4 | 2.31 | 6.0 | 1.67 | 1.89 | 27%, 29% |
| bias mirror output | 6/4 | 1.11 | 11.4 | −1.47 | −1.65 | 21%, 22% |
| bias diode | 12/4 | 0.79 | 11.3 | 1.06 | 1.20 | 11%, 12% |
| tail of the edge's ramp | 14/1.4 | 1.23 | | −0.92 | −1.01 | 8%, 8% |
| `vp` diode | 5 × 2/4 | 0.93 | 8.0 | −0.86 | −0.97 | 7%, 7% |
| steering pfet of the edge's ramp | 1.5/0.15 | 12.3 | | −0.84 | −0.75 | 7%, 4% |
| reference output, 30 units | 0.5/3 | 0.87 | | 0.78 | 0.88 | 6%, 6% |
| sense pfet of the edge's ramp | 3/0.15 | 8.7 | | 0.75 | 0.81 | 5%, 5% |
| coarse cells 0 and 1 | | | | 0.68 | 0.73 | 4%, 4% |
| output pair and pull-up gate | | | | 0.40 | 0.30 | 2%, 1% |
| DAC legs and their switches | 2/4 a unit | 2.07 a unit | 8.0 | 0.31 | 0.35 | 1%, 1% |

Summed in squares, a segment's sigma is 3.20 ps rising and 3.54 ps falling, and the edges are correlated by 0.74, because the bias chain from the reference output to the `vn` diode is common to both ramps and sets about three quarters of the variance. The minimum sense nfets (0.42/0.15) move the delay by under 0.1 ps, because the wide sense pfet sets where the ramp ends. The row's error is the slave less a quarter of four master segments, so its sigma is about 1.12 times a segment's, 3.6 ps rising and 4.0 ps falling against 4.11 and 4.02 ps in run mm-20. The rest is the bench's numerical noise of about a picosecond a sample, the spread of 30 samples, and the receiver, drives and replicas, which the probe left out.

The bias mirror was the largest group that could change without touching the ramps. The `vn` diode must keep the tails' length and current density, and larger tails load the ramp nodes and kick their gates harder at 800 MHz (fine-stage notes, under the kick at 800 MHz). At L = 12 and its own widths, the mirror's gm/ID falls from 11 to 7 and its σVT by √3. The probe then gives 0.37 and −0.52 ps rising for the diode and the mirror, 6% of a segment's variance, and 2.72 ps rising and 2.98 ps falling for a segment, so each edge's sigma was expected near 0.85 of run mm-20's. Run mm-20-l12 gave ratios of 0.91 rising and 0.79 falling.

The mirror keeps its widths because the ratio depends on them. Operating points of the fine stage on the reference at its reset trims put the ratio within −0.3 to +1.9% of the L = 4 pair's at tt, ss and ff and both temperature ends (+0.8% at tt, +0.1% at ss and 125 °C), where a narrower pair at L = 8 (8/8 and 4/8) moved it by −2.2 to −3.9%. The bias node sits at 0.70 V at tt instead of 0.59 V, and the mirror's drain keeps 0.26 to 0.39 V above its saturation voltage.

The segment bench at ss (run seg-ss-l12, 5 ps step) gives the figures below, against run seg-5p of the fine-stage notes. The tt and ff corners were not rerun.

| Figure | ss, −40 °C | ss, 125 °C | seg-5p, −40 and 125 °C |
|---|---|---|---|
| delay_min_ps | 197.57 | 212.67 | 197.9, 212.7 |
| delay_max_ps | 1391.5 | 1408.7 | 1399.3, 1409.4 |
| fine_span_steps | 4.72 | 3.91 | 4.81, 3.92 |
| monotonic | 1 | 1 | 1, 1 |
| edge_skew_signed_ps | +10.86 | −8.25 | +10.9, −8.3 |
| power_uw | 829.7 | 868.3 | 825.0, 867.7 |

The mirror's gate area grows from 72 to 216 µm², and the reference charges it at enable. The reference bench, whose outputs carry five fine stages, has not been rerun for its settling row.

## Attempts on the row

| Attempt | Run | Figure | What is left |
|---|---|---|---|
| 1. Earlier fine stage, receiver straight into the segments, one rising edge from rest, whole error | sign-off run of CI | 23.0 ps | the two edges' systematic offsets in one spread; short tails and `vn` diode |
| 2. Fine stage resized, tails and `vn` diode four times the gate area, drives and clock as the loop has them, mismatch part | mm-20 | 15.84 ps (whole error on the same seeds 27.4 ps) | the reference's output mirrors and the fine stage's bias mirror, at 2.5 to 3% and 1.5% of current |
| 3. Fine stage's bias mirror (12/4 and 6/4) lengthened to L = 12 at the same widths, gm/ID 11 to 7 | mm-20-l12 | 14.82 ps, met by 0.18 ps (mean 0.45, sigma 4.79) | the margin is under the 0.51 ps that halving the step moved the row before; the `vn` diode now sets about two fifths of a segment's variance, then each ramp's tail, steering and sense pfets, the reference's output mirror and the `vp` diode at 6 to 12% each |

## Cost

Run mm-20-l12 took 22.7 CPU minutes (user plus system, `-j 1`). Earlier, the 30 samples took 22.9 CPU minutes (user plus system of `signoff sim signoff/macrostrobe.toml mismatch --corner tt --samples 30 -j 3`, run mm-20, on a machine shared with other jobs; one sample alone took 40 CPU seconds). A sample takes 3 to 5 runs to lock and the nominal circuit 2 or 3, each about 2.6 ns of 800 MHz clock. The earlier bench took about 28 CPU minutes with one rising edge from rest. The 12 minutes aimed at are not reached: the clock's leading half period adds a third to every run, and the nominal circuit costs about as much as the sample.
