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
4. With mismatch off, the nominal circuit starts from the sample's code, jumps to the code that the sample's curve puts nearest the target, and takes the code nearest its own crossing. In every sample of the 20 ps run below it found tap 1, code 36. Its crossing lies near half way to code 37, and at 10 ps some samples took code 37, whose nominal errors differ by 0.1 ps rising and 0.8 ps falling.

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

Schematic, tt, 30 samples, fine stage as resized for power and matching (run mm-20, 20 ps step).

| Figure | Mean (ps) | Sigma (ps) | Mean − 3σ | Mean + 3σ |
|---|---|---|---|---|
| Rising edge error | 3.73 | 4.11 | −8.6 | 16.0 |
| Falling edge error | 15.32 | 4.02 | 3.3 | 27.4 |
| Mismatch part, worse edge (row) | −1.19 | 4.89 | −15.84 | 13.47 |
| Whole error, worse edge (earlier definition) | 15.32 | 4.02 | 3.26 | 27.38 |

The nominal errors are +4.65 ps rising and +16.16 ps falling. Under the new definition the row reads 15.84 ps and misses the specification's 15 ps by 0.84 ps. Under the earlier one the same 30 seeds give 27.4 ps. The earlier bench (one rising edge from rest, receiver straight into the segments, the earlier fine stage) gave 23.0 ps in the sign-off run of CI, with each edge's sigma at 2.8 and 4.2 ps.

The sigmas did not fall as the longer tails promise, because the other sources now weigh as much. By the kit's matching (about 5.5 mV·µm) at the tt lock, the tails and the `vn` diode now give about 2% of ramp current against about 5% before, the fine stage's bias mirror and `vp` diode about 1.5%, and each reference output mirror 2.5 to 3% (design review L5). At code 36 of tap 1 the starved ramp is roughly 80 to 100 ps of each segment, so by this estimate 4% of current moves a segment by 3 to 4 ps. The reference's output mirrors are now the largest single source; their legs belong to the reference cell.

## Time step

| Run | Step | Row figure (mean ± 3σ) | Rising sigma | Falling sigma |
|---|---|---|---|---|
| mm-20 | 20 ps | −15.84 / 13.47 | 4.11 | 4.02 |
| mm-10 | 10 ps | −16.35 / 13.92 | 4.24 | 4.33 |

The row's figure moved by 0.51 ps, under a tenth of its 15 ps, so the bench keeps 20 ps. A single sample's figure moved by up to 2.45 ps (1.32 ps sigma over the 30 pairs), so each sample carries about a picosecond of numerical noise. The whole error moved by 2.6 ps, most of it in the nominal falling edge (16.2 against 17.5 to 18.3 ps), which the row no longer holds. Both runs took about 23 CPU minutes on the shared machine.

## Attempts on the row

| Attempt | Run | Figure | What is left |
|---|---|---|---|
| 1. Earlier fine stage, receiver straight into the segments, one rising edge from rest, whole error | sign-off run of CI | 23.0 ps | the two edges' systematic offsets in one spread; short tails and `vn` diode |
| 2. Fine stage resized, tails and `vn` diode four times the gate area, drives and clock as the loop has them, mismatch part | mm-20 | 15.84 ps (whole error on the same seeds 27.4 ps) | the reference's output mirrors and the fine stage's bias mirror, at 2.5 to 3% and 1.5% of current |

## Cost

The 30 samples took 22.9 CPU minutes (user plus system of `signoff sim signoff/macrostrobe.toml mismatch --corner tt --samples 30 -j 3`, run mm-20, on a machine shared with other jobs; one sample alone took 40 CPU seconds). A sample takes 3 to 5 runs to lock and the nominal circuit 2 or 3, each about 2.6 ns of 800 MHz clock. The earlier bench took about 28 CPU minutes with one rising edge from rest. The 12 minutes aimed at are not reached: the clock's leading half period adds a third to every run, and the nominal circuit costs about as much as the sample.
