# Mismatch bench

The mismatch bench holds the specification's quarter-cycle error from mismatch, 3σ within 15 ps before any trim. It builds the loop's line at the typical corner with the kit's mismatch switched on: the receiver, a master of four segments, the slave, the detector's reference replica and the reference with its five output mirrors. Each of the 30 fixed seeds is one run, and each run finds its own lock, measures, then switches mismatch off and measures the same circuit again.

## Circuit

Every segment input is driven the way the loop drives it. Segment 1 of the master, the slave and the detector's reference replica each take their edge from their own copy of a segment's output stage (`segdrv`), all three fed by the receiver through 50 Ω. Each copy carries what a segment output carries, one segment input and one replica. Segment four drives the detector's clock replica and a dummy segment input, and the slave drives a replica for the output buffer's first stage and a dummy segment input. The reference sits at its reset trims (current 16, TC 8), which is where the bring-up search lands at tt.

The clock runs at 800 MHz and starts high, so the measured rising edge follows a falling edge by half a period, as in the running line and in the model's tables. With only a rising edge from rest, the master locked on tap 0 near code 48, a tap away from the model's lock on tap 1.

## Lock

The master is what the detector sees: the replica of segment four against the reference replica, one period later. The search follows the loop:

1. The walk raises the tap at the walk code (50) until the master is late. It starts at tap 1, because on the schematic at tt tap 0 is early at code 50 by about five codes. Where tap 1 is late down to code 0 and no early point has been seen, code 50 of tap 0 is read, and if that is late too, tap 0 is the late tap and step 2 reads its codes. The extracted segment locks on tap 0 at tt.
2. Code 25 of the late tap is read. If it is early, the lock lies between codes 25 and 50. Otherwise code 0 decides, as the loop's read at code 0 does.
3. Inside the bracket the next code is interpolated on 1/(95 − code). A code whose master lies within one fine step of the target is the sample's lock, with the fine step taken on 1/(75 − code) as before, since the DAC's current falls by one of its 75 units a code.
4. With mismatch off, the nominal circuit starts from the sample's code, jumps to the code that the sample's curve puts nearest the target, and takes the code nearest its own crossing. In every sample of runs mm-20-l12 and mm-20-klu it found tap 1, code 37. Before the bias mirror was lengthened (run mm-20) it found code 36 with its crossing near half way to code 37, and at 10 ps some samples took code 37, whose nominal errors differed by 0.1 ps rising and 0.8 ps falling.

The interpolation used 1/(75 − code) until run mm-20-l12. The master's delay from code 25 to 50 bends less than that, and in every sample of that run the first interpolated code came out late, by 18 ps on average, so every sample but three took a fourth run. Estimated from the same runs, 1/(95 − code) puts the first interpolated code within a fine step in 29 of the 30 samples, and in run mm-20-klu the samples took 93 runs where they had taken 118.

A master later than 2.57 ns (the end of a run) counts as late, with 2.57 ns as its end, and is never taken as a lock (`tclk` is in the bench's `may_fail` for this). A missing edge anywhere else, or a search that does not close in 8 runs, stops the bench with an error.

Each run stops at the first time point after 2.095 ns at which the detector's clock is high and the slave is low. The clock's falling edge leads its rising edge by half a period, so a master that rises before 2.57 ns has fallen by then, with 150 ps to spare for the line's duty error, and a high clock after it is the rising edge. The slave's second falling edge has come by then, and its next rise follows the clock's for every measured master. A run that meets neither goes on to 2.57 ns. This leaves out about 20 of a run's 175 time points near the lock, and every edge is the one the full run gives, because the stop is a test on each accepted point. A stop written on `time` itself sets a breakpoint and moves every later time point, so the test puts the number on the left. Only the five vectors that the measures read are saved.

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

Schematic, tt, 30 samples, 20 ps step (the step before the runs under Time step below), fine stage with its bias mirror at L = 12, KLU and the search of step 3 (run mm-20-klu).

| Figure | Mean (ps) | Sigma (ps) | Mean − 3σ | Mean + 3σ |
|---|---|---|---|---|
| Rising edge error | 3.46 | 3.80 | −7.93 | 14.86 |
| Falling edge error | 15.28 | 3.15 | 5.83 | 24.73 |
| Mismatch part, rising edge | −0.76 | 3.80 | −12.16 | 10.64 |
| Mismatch part, falling edge | 1.32 | 3.15 | −8.13 | 10.77 |
| Mismatch part, worse edge (row) | 0.15 | 4.83 | −14.35 | 14.65 |
| Whole error, worse edge (earlier definition) | 15.28 | 3.15 | 5.83 | 24.73 |

At this 20 ps step the row read 14.65 ps. Halving the step then moved the row's upper end by 3.15 ps (see Time step below), so the bench now runs at 10 ps, where the row reads −14.18 ps (run mm-10-klu) and −14.47 ps at 5 ps. The sign-off run of CI at commit 7693f95 gave the 10 ps figure again (ends −14.175 and 11.495 ps, mean −1.34, sigma 4.28). The nominal errors are +4.22 ps rising and +13.96 ps falling at tap 1, code 37. In 14 samples the rising edge is the worse one, and the two edges' mismatch parts are correlated by 0.53.

Run mm-20-l12 is the same bench on the sparse solver with the search on 1/(75 − code). It gave the row 0.45 ps mean and 4.79 ps sigma (−13.92 and +14.82 ps at 3σ), a rising error of 3.54 ps mean and 3.74 ps sigma, and a falling error of 15.38 ps mean and 3.16 ps sigma, with the same nominal errors. Rerun at the same commit, it gave every figure again to the printed digit.

Between the two runs 15 samples gave the same figures to the printed digit, 3 moved by 0.16 ps or less, and 12 moved by more than 0.3 ps. In 11 of the 12 the new search stopped on a neighbouring code inside the same fine step:

| Sample | Lock code, l12 and klu | Row figure (ps), l12 and klu | Rising (ps) | Falling (ps) |
|---|---|---|---|---|
| 5 | 38, 37 | 7.39, 4.03 | 4.77, 5.08 | 21.35, 17.99 |
| 8 | 40, 39 | 4.59, 2.89 | 5.84, 5.49 | 18.56, 16.85 |
| 9 | 38, 37 | 0.27, −2.31 | 4.49, 1.91 | 13.76, 14.45 |
| 14 | 39, 38 | −2.77, −3.64 | 1.46, 0.58 | 12.79, 13.43 |
| 16 | 37, 38 | 3.13, 5.75 | 3.86, 4.06 | 17.09, 19.71 |
| 17 | 37, 38 | −3.83, −5.47 | 1.56, −1.24 | 10.13, 11.58 |
| 22 | 37, 38 | 3.15, 3.83 | 7.37, 8.05 | 15.81, 15.89 |
| 23 | 37, 36 | −2.59, −1.83 | 1.63, 4.13 | 13.85, 12.13 |
| 27 | 35, 34 | −1.37, −2.84 | 3.68, 4.38 | 12.60, 11.12 |
| 28 | 40, 39 | −1.65, −4.33 | 3.70, 2.51 | 12.31, 9.64 |
| 29 | 35, 34 | 3.56, 3.88 | 7.78, 8.10 | 17.50, 17.74 |
| 7 | 35, 35 | −13.27, −12.55 | −9.05, −8.33 | 12.89, 14.98 |

A neighbouring code moves a sample's figures by up to 3.4 ps, which is more than the ramp's own slope gives. The nominal circuit on codes 36 and 37 shows why. At the 20 ps step the two codes differ by 0.78 ps rising and 1.86 ps falling, and at 10 ps by 0.14 and 0.35 ps, so most of a code's move is the 20 ps step's noise, which run mm-10 also showed as 1.3 ps sigma a sample (the nominal runs are run mm-nominal-steps, under Solver below). Sample 7 kept its code but came to it after another run, and KLU went through gmin stepping there where the sparse solver had not, which moved its falling error by 2.1 ps. A run's operating point also depends a little on the run before it, and samples 11, 12 and 15 moved by 0.16 ps or less for that reason.

## Time step

| Run | Step | Row figure (mean ± 3σ) | Rising sigma | Falling sigma | CPU minutes |
|---|---|---|---|---|---|
| mm-20 (earlier fine stage) | 20 ps | −15.84 / 13.47 | 4.11 | 4.02 | about 23 |
| mm-10 (earlier fine stage) | 10 ps | −16.35 / 13.92 | 4.24 | 4.33 | about 23 |
| mm-20-klu | 20 ps | −14.35 / 14.65 | 3.80 | 3.15 | 13.5 |
| mm-10-klu | 10 ps | −14.18 / 11.50 | 3.58 | 3.41 | 13.7 |
| mm-5-klu | 5 ps | −14.47 / 12.08 | 3.61 | 3.52 | 20.8 |

The last three runs are today's bench at tt (`signoff sim ... mismatch --corner tt --at step=...`, schematic), with the search and solver above. From 20 ps to 10 ps the row's lower end moved by 0.17 ps but its upper end by 3.15 ps, more than a tenth of the 15 ps limit. Most of that came from the nominal circuit, which took code 38 at 10 ps where it took 37 at 20 ps (falling error 17.94 against 13.96 ps), so every sample's mismatch part moved with it. From 10 ps to 5 ps the two ends moved by 0.30 and 0.59 ps, so the bench now runs at 10 ps. It costs about the same CPU as 20 ps, because the nominal circuit mostly locks in one or two runs there. On the earlier fine stage, halving 20 ps had moved the row by only 0.51 ps, and the bench had kept 20 ps.

A single sample's figure carries about a picosecond of numerical noise at 20 ps (1.32 ps sigma over the 30 pairs of the earlier runs), most of it from the code a sample lands on.

## Solver

The bench runs on KLU with Newton allowed 200 iterations before gmin stepping (`itl1=200`). We compared the solvers first on the nominal circuit at codes 36 and 37 of tap 1, at the 20 ps step and at 10 ps (run mm-nominal-steps, made outside `signoff` on the deck it wrote for sample 1, with mismatch off).

| Solver, step | Code 37 master (ps) | Code 37 rising, falling (ps) | Code 36 rising, falling (ps) |
|---|---|---|---|
| sparse, 20 ps | 1256.74 | 4.22, 13.96 | 5.00, 15.82 |
| KLU, 20 ps | 1256.89 | 4.21, 15.44 | 5.00, 15.82 |
| KLU with `itl1=200`, 20 ps | 1256.74 | 4.22, 13.96 | 5.00, 15.82 |
| sparse, 10 ps | 1241.22 | 4.23, 17.39 | 4.09, 17.04 |
| KLU, 10 ps | 1241.32 | 4.23, 17.39 | 4.09, 17.04 |

KLU's Newton needs 102 iterations at code 37, two more than the default limit, where the sparse solver converges within it. KLU then went through gmin stepping, which cost about 3 s and landed on another point within the solver's tolerance. At 10 ps that point moves the errors by under 0.01 ps, and at 20 ps it moved the falling error by 1.48 ps, the step's noise again. With the limit at 200 KLU reaches the sparse solver's point, and every edge of sample 1's runs and of the nominal runs is the same to the printed digit on both. So the limit keeps the sparse solver's figures and saves the gmin stepping, and the choice does not rest on the direction in which either point moved the row. The whole bench on KLU with the default limit (run mm-20-klu100) went through gmin stepping 76 times, against 42 in run mm-20-klu and 25 on the sparse solver, and gave the row −0.65 ps mean and 4.54 ps sigma (−14.28 and +12.99 ps at 3σ), mostly because every sample's falling mismatch part was taken against a nominal falling error of 15.44 ps. The first run of a sample (tap 1, code 50, straight after the reset) mostly goes through gmin stepping on both solvers, and on sample 1 Newton did not converge there in 1000 iterations.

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
| Same design, bench on KLU with the search on 1/(95 − code), then at a 10 ps step (no design change) | mm-20-klu, mm-10-klu, sign-off run of CI at 7693f95 | 14.65 ps at 20 ps, −14.18 ps at 10 ps (mean −1.34, sigma 4.28) | halving 20 ps moved the upper end by 3.15 ps, so the row is taken at 10 ps, where halving moves it by 0.59 ps; the margin is 0.82 ps |

## Cost

A sample takes 3 runs to lock (4 in three samples) and the nominal circuit 2 or 3, each a transient of up to 2.57 ns of 800 MHz clock, and the kit's load and the two resets take about 6.5 CPU seconds of a sample. The table gives user plus system time of `signoff sim signoff/macrostrobe.toml mismatch --corner tt -j 1` on the shared machine, where one figure carries about 15% of load noise.

| Run | Bench | Runs of the 30 samples | CPU minutes |
|---|---|---|---|
| mm-20-l12, rerun | sparse, search on 1/(75 − code), full runs, all vectors saved | 194 (118 sample, 76 nominal) | 17.5 |
| mm-20-klu | KLU with `itl1=200`, search on 1/(95 − code), runs ended at the clock's edge, five vectors saved | 171 (93 sample, 78 nominal) | 13.5 |

Samples 1 and 2 alone, run twice in turn on each bench (`--samples 2`), took 79.1 and 73.1 CPU seconds on the earlier bench and 46.6 and 54.5 on this one, a third less. The same 30 samples took 22.7 CPU minutes in run mm-20-l12 and about 26 in the sign-off run of CI, so the machine's load alone moves the figure by half. The 12 CPU minutes aimed at in CI are not shown to be reached. The clock's leading half period is a third of every run, the nominal circuit costs nearly as much as the sample, and the first operating point of every sample goes through gmin stepping. Runs mm-20 and earlier are described under Time step and in the attempts above.

## On the extracted segment

The bench was run once with the extracted segment (`signoff sim signoff/macrostrobe.toml mismatch --corner tt -j 6`, run xmm30-tt, in a copy of the project whose configuration gives `seg` its layout key, so the five segments are the extracted layout and every other block its schematic). Before the search learnt to read tap 0 as the late tap, every sample stopped on "the master is late at tap 0 code 50 and at the tap above, code 0" (first run on the extracted segment, loop-run notes). With it, every sample locked on tap 0 at codes 42 to 46 in 6 to 8 runs, and the nominal circuit at code 45 (code 44 from four samples' codes, where its crossing lies near half way).

| Figure | Schematic (sign-off run of CI at 7693f95) | Extracted (xmm30-tt) |
|---|---|---|
| `quarter_mismatch`, 3σ of the worse edge's mismatch part | −14.18 ps | −16.63 ps, missed |
| rising edge: nominal error, mismatch σ | | 4.23 to 4.64 ps, 4.24 ps |
| falling edge: nominal error, mismatch σ | | 33.9 to 35.6 ps, 4.86 ps |
| CPU for 30 samples | 15.2 min | 61.4 min (user plus system) |

The row misses on the extracted line by 1.6 ps. The lock moved from tap 1, code 35 to tap 0, code 45, where each fine stage runs on less DAC current, so a given mismatch of current moves its delay further, and the falling edge now carries a nominal error of 34 to 36 ps against a quarter of the master, which the loop's step run did not show (13.1 ps falling at tt on the extracted segment) and which has not been explained yet. The extracted run costs four times the schematic's CPU: each sample took 6 to 8 runs against about 3, and each run simulates 481 extracted transistors of the segment with 1069 wiring capacitors, against about 275 devices on the schematic, because the DAC's unit legs and multi-finger devices come out as separate devices. No design change has been tried on this row for the extracted line; it is the first record of it. A second run at commit 8505c0a on the project's merged extraction gave 20.19 ps, with each edge's σ within sampling of this run's (the segment budget, Extraction).


## Drive and load of the drawn segment

Two changes for the drawn segment reached this bench while the loop's configuration still simulates the segment's schematic: the fine stage's comp inverter and output pair grew for the drawn wiring (5.2 µm comp pfet, 6 and 5 µm output pair), and `segdrv` and `seg_input_load` took the merged extraction's capacitance on their matching nets. The bench at tt on the schematic (`signoff sim signoff/macrostrobe.toml mismatch -j 3` at commit e9cb55b, 30 samples, 20.0 CPU minutes) then read the row at −15.35 ps against ±15, from −14.72 ps before.

| Figure | Before | At e9cb55b | At 0f1d8a5 | At fb6dd6e |
|---|---|---|---|---|
| Row, 3σ of the worse edge's mismatch | −14.72 ps (σ 4.53, CI run at commit 677e029) | −15.35 ps (ends −9.90 and 7.13 ps, σ 4.67) | −15.27 ps (ends −9.60 and 7.19 ps, σ 4.50) | 12.22 ps (ends −11.60 and 12.22 ps, σ 3.97) |
| Nominal lock | tap 1, code 37 (CI run at commit 7693f95) | tap 1, code 41 | tap 1, code 40 | tap 1, code 40 |
| Nominal errors, rising and falling | 4.22 and 13.96 ps (the same) | 9.69 and 25.15 ps | 9.33 and 21.56 ps | 9.31 and 21.64 ps |
| Mismatch σ, rising and falling | | 3.82 and 3.80 ps | 3.70 and 3.67 ps | 2.91 and 3.65 ps |

The row's σ grew from 4.53 to 4.67 ps, which 30 samples cannot tell from no change. The nominal lock moved up four codes, since the resized fine stage is faster at a given code, and the nominal errors grew. This run does not separate the share of the resizing from that of the capacitors, with which the slave sees a drawn segment's drive and load while the master's segments 2 and 3 are still schematics without wiring. Cell 0's turn-around NAND then grew by a third, in the segment and in `segdrv`, and the same bench at commit 0f1d8a5 (`-j 2`, 22.1 CPU minutes) read −15.27 ps. The row goes into `signoff/pending` with that figure. It is mended on the extracted segment in all five places, with each sample read on the settled line (the design review, Review of the drawn segment, row 50).

The dummy segment input's open drains then came to follow `comp` through weak nfets, in place of two ideal resistors. In the sign-off run of CI at commit fb6dd6e the row read 12.22 ps and was met, and it left `signoff/pending`. The nominal lock and the nominal errors stayed within 0.1 ps of the run at 0f1d8a5, but the samples' own locks moved: six samples locked at code 41 against two in the run at 33d891f, and none at 38 or 42 against three. A neighbouring code moves a sample by up to 3.4 ps (under Results above), which is of the size of the change in σ. With the drains tied to their sources instead (CI at commit 33d891f) the samples kept their codes and the row read −15.27 ps again.
