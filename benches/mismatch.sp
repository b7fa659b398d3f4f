macrostrobe mismatch bench: slave segment against a quarter of the master line, biased from the reference

.include ../cells/rx.sp
.include ../cells/segdrv.sp
.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include bias_reset.inc

.param target=1250p
.csparam target={target}
.csparam supply_level={vdd}

* time step limit
* Halving it to 5 ps moved the row's two three-sigma ends by 0.30 and 0.59 ps,
* under a tenth of its 15 ps. From 20 ps to 10 ps the upper end had moved by
* 3.2 ps, mostly through the nominal circuit's lock code, and 10 ps costs no
* more CPU, since fewer codes straddle the target.
.param step=10p
.csparam step={step}

vsup vdd 0 {vdd}

* 800 MHz through 50 ohm into the receiver
* The input starts high and falls first, so the measured rising edge follows a
* falling one by half a period, as in the running line and in the model's
* tables. Measured on a first rising edge from rest, the master locked on tap 0
* near code 48, a tap away from the model's lock on tap 1.
vclk clk 0 pulse({vdd} 0 0.02n 60p 60p 565p 1.25n)
rclk clk clkr 50
xrx clkr rxclk rclk vdd 0 rx

* drives, as the loop has them: segment 1, the slave and the detector's
* reference each through a copy of a segment's output stage, each copy loaded
* by a segment input and a replica
xdrvm rxclk din vdd 0 segdrv
xrdm din rdm vdd 0 rep
crdm rdm 0 5f
cdin din 0 5f
xdrvs rxclk sin vdd 0 segdrv
xrds sin rds vdd 0 rep
crds rds 0 5f
csin sin 0 5f
xdrvr rxclk rin vdd 0 segdrv
xlrin rin vdd 0 seg_input_load
xrref rin pdref vdd 0 rep
crin rin 0 5f
cpdref pdref 0 10f

* codes, shared by all five segments
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0

* master line on ib1 to ib4, each segment loaded by the next and a replica
* The replica of segment four is the detector's clock.
xm1 din m1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib1 vdd 0 seg
xr1 m1 r1 vdd 0 rep
cm1 m1 0 5f
xm2 m1 m2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib2 vdd 0 seg
xr2 m2 r2 vdd 0 rep
cm2 m2 0 5f
xm3 m2 m3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib3 vdd 0 seg
xr3 m3 r3 vdd 0 rep
cm3 m3 0 5f
xm4 m3 m4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib4 vdd 0 seg
xr4 m4 pdclk vdd 0 rep
cm4 m4 0 5f
xd4 m4 vdd 0 seg_input_load

* slave on ib5, loaded by a replica for the obuf first stage and a dummy segment input
xs5 sin s5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib5 vdd 0 seg
xr5 s5 r5 vdd 0 rep
cs5 s5 0 5f
xd5 s5 vdd 0 seg_input_load

* replica outputs see the next stage
cr1 r1 0 5f
cr2 r2 0 5f
cr3 r3 0 5f
cpdclk pdclk 0 10f
cr5 r5 0 5f

* KLU, with Newton allowed 200 iterations before gmin stepping
* KLU's Newton needs 102 iterations at the nominal lock (tap 1, code 37), where
* the sparse solver needs fewer than 100. At the default limit of 100 KLU falls
* back to gmin stepping, which costs about 3 s a run and lands on another point
* within tolerance (nominal falling error 15.44 ps against 13.96). At 200 every
* edge of sample 1 and of the nominal runs is the sparse solver's to the printed
* digit.
.options method=trap klu itl1=200

.control
set num_threads=1

let level = supply_level
let vm = level / 2
let maxstep = step
let minstep = step / 2
let stop = 0.67n + target + 0.65n
let pole = 95

* end of a run once every edge is in
* A run ends at the first point past early_end with the detector's clock high
* and the slave low. The clock's falling edge leads its rising one by half a
* period, so any master that still rises before stop has fallen by early_end
* (150 ps left for the line's duty error), and a high clock there is its rising
* edge. The slave is low from its second falling edge until its next rise,
* which follows the clock's for every measured master; where it does not, the
* run goes on to stop. Do not write this with time on the left: a stop on time
* sets a breakpoint and moves every time point after it.
let early_end = stop - target / 2 + 0.15n
echo "trim_i_code = 16"
echo "trim_tc_code = 8"

* Lock codes, found twice: on this sample, then on the nominal devices.
* The master is what the detector sees, the replica of segment four against the
* reference replica. As the loop does, the walk raises the tap at the walk code
* (50) until the master is late. It starts at tap 1, because the typical corner
* of the schematic locks on tap 1 with tap 0 early at code 50 by about five
* codes. Code 25 of the late tap is read next: early leaves codes 25 to 50, and
* late sends the read to code 0, which decides the tap as the loop's read there
* does. A late code 0 at tap 1 with no early point yet sends the read to code 50
* of tap 0, and if that is late too, tap 0 is the late tap and its codes 25 and
* 0 are read, since the extracted line locks on tap 0 at the typical corner.
* Inside the bracket the next code is interpolated on 1/(pole - code), with the
* pole at 95. The DAC's current falls by one of its 75 units a code, but the
* master's measured delay from code 25 to 50 follows 1/(95 - code) to within a
* few picoseconds, where 1/(75 - code) put the first interpolated code late by
* 18 ps on average and cost every sample a fourth run. The fine step is still
* taken on 1/(75 - code). A code whose master lies within one fine step of the
* target is the sample's lock, since the loop dithers about the crossing by a
* step either way. The error is taken against a quarter of the measured master,
* so the lock's place within that step enters it by a few tenths of a
* picosecond at a 10 ps step. At 20 ps a neighbouring code moved a sample by up
* to 3.4 ps, which is the step's noise. A master past the end of a run counts
* as late, with stop as its delay, and is never taken as the lock.
* The nominal circuit starts from the sample's lock code, then jumps to the code
* that the sample's curve puts nearest the target. A code within half a fine
* step of the target is its lock. Otherwise it steps a code at a time, and the
* nearer of the first two neighbours that straddle the target is the lock. Where
* the nominal crossing lies half way between two codes, samples can take either;
* at tt codes 36 and 37 differ by 0.1 ps rising and 0.8 ps falling.
let rise_error = vector(2)
let fall_error = vector(2)
let lock_tap = vector(2)
let lock_code = vector(2)
let runs = vector(2)

* the search's state, kept in the constant plot across the runs' plots
let phase = 0
let count = 0
let done = 0
let tap = 0
let code = 0
let late = 0
let measured = 0
let high_measured = 0
let ib_ua = 0
let master = 0
let slave_rise = 0
let slave_fall = 0
let low_code = 0
let low_delay = 0
let low_rise = 0
let low_fall = 0
let high_code = 0
let high_delay = 0
let high_rise = 0
let high_fall = 0
let slope = 0
let curve = 0
let fine_step = 0
let inverse = 0
let next_code = 0
let nominal_code = 0
let nominal_delay = 0
let nominal_rise = 0
let nominal_fall = 0
let nominal_late = 0

let pass = 0
while pass < 2
  * The kit's switch leaves the sample's draw behind, and turning it back on
  * would draw a new sample, so the sample is measured first. The reset before
  * the first pass also makes every Newton iteration of its runs cheaper, so
  * sample 1's three runs took 12.1 s instead of 17.8 s for the same iterations.
  if pass = 1
    alterparam MC_MM_SWITCH=0
  end
  reset

  * saves and the end of a run
  * Both are set after reset, which drops a stop set before it.
  save v(pdref) v(pdclk) v(sin) v(s5) i(vbias_ib1)
  stop when v(pdclk) > $&vm when v(s5) < $&vm when $&early_end < time
  let phase = 0
  let count = 0
  let done = 0
  if pass = 0
    let tap = 1
    let code = 50
    let low_code = -1
  else
    let phase = 4
    let tap = lock_tap[0]
    let code = lock_code[0]
  end
  while done = 0
    if count >= 8
      echo "ERROR: no lock code after 8 runs"
      quit 1
    end
    let j = 0
    while j < 10
      let lvl = 0
      if j = tap
        let lvl = level
      end
      alter vsel$&j dc = $&lvl
      let j = j + 1
    end
    let j = 0
    while j < 6
      let lvl = level * (floor(code / 2^j) - 2 * floor(code / 2^(j + 1)))
      alter vf$&j dc = $&lvl
      let j = j + 1
    end
    tran $&minstep $&stop 0 $&maxstep
    let tref = -1
    let tclk = -1
    let tsr = -1
    let tsf = -1
    let tir = -1
    let tif = -1
    meas tran tref when v(pdref)=$&vm rise=1
    meas tran tclk when v(pdclk)=$&vm rise=1
    meas tran tir when v(sin)=$&vm rise=1
    meas tran tif when v(sin)=$&vm fall=2
    meas tran tsr when v(s5)=$&vm rise=1
    meas tran tsf when v(s5)=$&vm fall=2
    if tref <= 0 | tir <= 0 | tsr <= tir | tif <= tir | tsf <= tif
      echo "ERROR: an edge is missing at tap $&tap code $&code"
      quit 1
    end
    if pass = 0 & count = 0
      let ib_ua = 1e6 * i(vbias_ib1)[0]
      echo "ib_ua = $&ib_ua"
    end
    let measured = tclk gt tref
    let master = tclk - tref
    if measured = 0
      let master = stop - tref
    end
    let slave_rise = tsr - tir
    let slave_fall = tsf - tif
    let late = master ge target
    let count = count + 1

    * walk
    if phase = 0
      if late
        let high_code = code
        let high_delay = master
        let high_measured = measured
        let high_rise = slave_rise
        let high_fall = slave_fall
        let phase = 1
        let code = 25
      else
        let low_code = code
        let low_delay = master
        let low_rise = slave_rise
        let low_fall = slave_fall
        let tap = tap + 1
        if tap > 9
          echo "ERROR: the master is early at every tap"
          quit 1
        end
      end
    else

      * late tap, code 25 and then code 0
      * An early code 25 settles the tap as the read at code 0 would, and leaves
      * half the bracket.
      if phase = 1
        if late
          let high_code = code
          let high_delay = master
          let high_measured = measured
          let high_rise = slave_rise
          let high_fall = slave_fall
          let code = 0
          let phase = 6
        else
          let low_code = code
          let low_delay = master
          let low_rise = slave_rise
          let low_fall = slave_fall
          let phase = 3
        end
      else
      if phase = 6
        if late
          if tap = 0
            echo "ERROR: the master is late at tap 0, code 0"
            quit 1
          end
          let tap = tap - 1
          let high_code = 63
          let code = 63
          let phase = 2
          if low_code < 0
            let code = 50
            let phase = 5
          end
        else
          let low_code = 0
          let low_delay = master
          let low_rise = slave_rise
          let low_fall = slave_fall
          let phase = 3
        end
      else

        * code 50 of the tap below, where the walk did not run it
        * A late code 50 here makes this the late tap: its codes 25 and 0 are
        * read next, as at the walk's late tap.
        if phase = 5
          if late
            let high_code = code
            let high_delay = master
            let high_measured = measured
            let high_rise = slave_rise
            let high_fall = slave_fall
            let code = 25
            let phase = 1
          else
            let low_code = 50
            let low_delay = master
            let low_rise = slave_rise
            let low_fall = slave_fall
            let code = 63
            let phase = 2
          end
        else

          * code 63 of the tap below
          if phase = 2
            if late = 0
              echo "ERROR: no code of tap $&tap puts the master past the target"
              quit 1
            end
            let high_delay = master
            let high_measured = measured
            let high_rise = slave_rise
            let high_fall = slave_fall
            let phase = 3
          else

            * inside the bracket, or the nominal circuit's own steps
            let slope = (high_delay - low_delay) / (1 / (75 - high_code) - 1 / (75 - low_code))
            let fine_step = slope / (75 - code)^2
            if (phase = 3) & measured & (abs(master - target) <= fine_step)
              let done = 1
            else
              if phase = 4
                if (count <= 2) & measured & (abs(master - target) <= fine_step / 2)
                  let done = 1
                else
                  if (count > 1) & (late ne nominal_late) & (abs(code - nominal_code) = 1)
                    let done = 1
                    if (measured = 0) | (abs(master - target) > abs(nominal_delay - target))
                      let code = nominal_code
                      let master = nominal_delay
                      let slave_rise = nominal_rise
                      let slave_fall = nominal_fall
                    end
                  else
                    let nominal_code = code
                    let nominal_delay = master
                    let nominal_rise = slave_rise
                    let nominal_fall = slave_fall
                    let nominal_late = late
                    let next_code = code + 1 - 2 * late
                    if count = 1
                      let curve = (high_delay - low_delay) / (1 / (pole - high_code) - 1 / (pole - low_code))
                      let inverse = 1 / (pole - code) + (target - master) / curve
                      let next_code = floor(pole - 1 / inverse + 0.5)
                      if next_code = code
                        let next_code = code + 1 - 2 * late
                      end
                    end
                    let code = next_code
                    if code < 0 | code > 63
                      echo "ERROR: the nominal lock leaves tap $&tap"
                      quit 1
                    end
                  end
                end
              else
                if late
                  let high_code = code
                  let high_delay = master
                  let high_measured = measured
                  let high_rise = slave_rise
                  let high_fall = slave_fall
                else
                  let low_code = code
                  let low_delay = master
                  let low_rise = slave_rise
                  let low_fall = slave_fall
                end
              end
            end
          end
        end
      end
      end
    end

    * next code inside the bracket, or the nearer end once the bracket is closed
    if phase = 3 & done = 0
      if high_code - low_code <= 1
        let done = 1
        let code = low_code
        let master = low_delay
        let slave_rise = low_rise
        let slave_fall = low_fall
        if high_measured & (high_delay - target < target - low_delay)
          let code = high_code
          let master = high_delay
          let slave_rise = high_rise
          let slave_fall = high_fall
        end
      else
        let curve = (high_delay - low_delay) / (1 / (pole - high_code) - 1 / (pole - low_code))
        let inverse = 1 / (pole - low_code) + (target - low_delay) / curve
        let next_code = floor(pole - 1 / inverse + 0.5)
        if next_code <= low_code
          let next_code = low_code + 1
        end
        if next_code >= high_code
          let next_code = high_code - 1
        end
        let code = next_code
      end
    end
    if done = 0
      destroy all
    end
  end

  let rise_error[pass] = slave_rise - master / 4
  let fall_error[pass] = slave_fall - master / 4
  let lock_tap[pass] = tap
  let lock_code[pass] = code
  let runs[pass] = count
  destroy all
  let pass = pass + 1
end

* mismatch part: the sample's error less the nominal circuit's, on the edge of larger magnitude
let rise_mismatch = rise_error[0] - rise_error[1]
let fall_mismatch = fall_error[0] - fall_error[1]
let figure = rise_mismatch
if abs(fall_mismatch) > abs(rise_mismatch)
  let figure = fall_mismatch
end

* the earlier figure, the sample's whole error on its edge of larger magnitude, for comparison
let whole = rise_error[0]
if abs(fall_error[0]) > abs(rise_error[0])
  let whole = fall_error[0]
end

let sample_tap = lock_tap[0]
let sample_code = lock_code[0]
let nominal_tap = lock_tap[1]
let nominal_code = lock_code[1]
let sample_runs = runs[0]
let nominal_runs = runs[1]
let quarter_error_rise_ps = 1e12 * rise_error[0]
let quarter_error_fall_ps = 1e12 * fall_error[0]
let nominal_error_rise_ps = 1e12 * rise_error[1]
let nominal_error_fall_ps = 1e12 * fall_error[1]
let mismatch_rise_ps = 1e12 * rise_mismatch
let mismatch_fall_ps = 1e12 * fall_mismatch
let quarter_error_ps = 1e12 * figure
let whole_error_ps = 1e12 * whole
echo "mismatch: sample lock tap $&sample_tap code $&sample_code after $&sample_runs runs"
echo "mismatch: nominal lock tap $&nominal_tap code $&nominal_code after $&nominal_runs runs"
echo "quarter_error_rise_ps = $&quarter_error_rise_ps"
echo "quarter_error_fall_ps = $&quarter_error_fall_ps"
echo "nominal_error_rise_ps = $&nominal_error_rise_ps"
echo "nominal_error_fall_ps = $&nominal_error_fall_ps"
echo "mismatch_rise_ps = $&mismatch_rise_ps"
echo "mismatch_fall_ps = $&mismatch_fall_ps"
echo "whole_error_ps = $&whole_error_ps"
echo "quarter_error_ps = $&quarter_error_ps"
.endc

.end
