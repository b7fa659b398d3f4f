macrostrobe segment bench: delay at the codes the rows and the model need

.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include ../cells/iref.sp
.include segment_common.inc

* time step limit
* At ss, halving it to 2.5 ps moved rise minus fall by 0.11 ps, under a tenth
* of its 3 ps row, where 10 ps against 5 ps moved it by 0.41 ps.
.param step=5p
.csparam step={step}
.csparam supply={vdd}

.control
set num_threads=1
option method=trap

let level = supply
let vm = 0.5 * level
let maxstep = step
let minstep = step / 2

* The transients run on KLU, after the reference's trim search in the bias
* include, which stays on the default solver so that its codes and ib1 hold.
option klu
save v(din) v(dout) i(vseg)

* points: taps 0 and 9, each at codes 0, 31, 32, 49, 50, 62 and 63
* Codes 49 and 50 give the largest step the 800 MHz lock can sit on, because
* the fine search keeps the lock below the walk code (50) and steps grow with
* the code. 31 and 32 cover the carry through five bits.
let codes = vector(7)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 49
let codes[4] = 50
let codes[5] = 62
let codes[6] = 63
let rise = vector(14)
let fall = vector(14)
let bad = 0

let k = 0
while k < 14
  let tap = 9 * floor(k / 7)
  let code = codes[k - 7 * floor(k / 7)]
  let j = 0
  while j < 10
    let lvl = 0
    if j = tap
      let lvl = level
    end
    alter vsel$&j = $&lvl
    let j = j + 1
  end
  let j = 0
  while j < 6
    let lvl = level * (floor(code / 2^j) - 2 * floor(code / 2^(j + 1)))
    alter vf$&j = $&lvl
    let j = j + 1
  end

  * A run stops 0.7 ns after the latest second output fall at its tap at ss
  * (code 63, 7.2 ns at tap 0 and 8.0 ns at tap 9), the last edge it reads.
  let stop = 7.95e-9 + tap * 0.0833e-9
  tran $&minstep $&stop 0 $&maxstep
  let tr = -1
  let tf = -1
  meas tran tr trig v(din) val=$&vm rise=1 targ v(dout) val=$&vm rise=1
  meas tran tf trig v(din) val=$&vm fall=2 targ v(dout) val=$&vm fall=2
  if tr <= 0 | tf <= 0
    let bad = 1
  end
  let rise[k] = 1e12 * tr
  let fall[k] = 1e12 * tf
  let rnow = rise[k]
  let fnow = fall[k]
  echo "point tap $&tap code $&code: rise $&rnow ps, fall $&fnow ps"
  destroy all
  let k = k + 1
end

* rows on the worse edge
let dmin = rise[0]
if fall[0] > dmin
  let dmin = fall[0]
end
let dmax = rise[13]
if fall[13] < dmax
  let dmax = fall[13]
end

* coarse step from the walk code, the larger of the two edges
let coarse_r = (rise[11] - rise[4]) / 9
let coarse_f = (fall[11] - fall[4]) / 9
let coarse = coarse_r
if coarse_f > coarse
  let coarse = coarse_f
end

* fine range, the smaller over both taps and edges
let frange = rise[6] - rise[0]
if fall[6] - fall[0] < frange
  let frange = fall[6] - fall[0]
end
if rise[13] - rise[7] < frange
  let frange = rise[13] - rise[7]
end
if fall[13] - fall[7] < frange
  let frange = fall[13] - fall[7]
end
let span = frange / coarse

* steps at the top codes and below the walk code, monotonic over every point
let stepmax = 0
let lockstep = 0
let monotonic = 1
let n = 0
while n < 14
  if n - 7 * floor(n / 7) > 0
    let stepr = rise[n] - rise[n - 1]
    let stepf = fall[n] - fall[n - 1]
    if stepr <= 0 | stepf <= 0
      let monotonic = 0
    end
    if n - 7 * floor(n / 7) = 4
      if stepr > lockstep
        let lockstep = stepr
      end
      if stepf > lockstep
        let lockstep = stepf
      end
    end
    if n - 7 * floor(n / 7) = 6
      if stepr > stepmax
        let stepmax = stepr
      end
      if stepf > stepmax
        let stepmax = stepf
      end
    end
  end
  let n = n + 1
end

* rise minus fall at codes 0, 50 and 63 of both taps
let skew = rise[0] - fall[0]
foreach n 4 6 7 11 13
  if abs(rise[$n] - fall[$n]) > abs(skew)
    let skew = rise[$n] - fall[$n]
  end
end
let skewmag = abs(skew)

* a failed measure leaves every figure unprinted, so the rows fail
if bad > 0
  echo "ERROR: a delay measure failed"
  quit 1
end

* supply power of the segment alone at 800 MHz, tap 1, walk code 50 and code 41
* The window runs from one input rise to the eighth after it, so it holds whole
* cycles. A segment that passes no edge or draws no current fails the bench.
alter @vclk[pulse] = [ $&level 0 0.3n 60p 60p 565p 1.25n ]
let j = 0
while j < 10
  let lvl = 0
  if j = 1
    let lvl = level
  end
  alter vsel$&j = $&lvl
  let j = j + 1
end
let pcodes = vector(2)
let pcodes[0] = 50
let pcodes[1] = 41
let pwr = vector(2)
let k = 0
while k < 2
  let code = pcodes[k]
  let j = 0
  while j < 6
    let lvl = level * (floor(code / 2^j) - 2 * floor(code / 2^(j + 1)))
    alter vf$&j = $&lvl
    let j = j + 1
  end
  * The run ends 0.6 ns after the output rise that follows the window at ss.
  tran $&minstep 14.8n 0 $&maxstep
  let t0 = -1
  let t1 = -1
  let tlast = -1
  meas tran t0 when v(din)=$&vm rise=3
  meas tran t1 when v(din)=$&vm rise=11
  meas tran tlast when v(dout)=$&vm rise=1 td=$&t1
  if t0 <= 0 | t1 <= t0 | tlast <= t1
    echo "ERROR: the power window has no whole cycles or the segment passed no edge"
    quit 1
  end
  meas tran qseg integ i(vseg) from=$&t0 to=$&t1
  let iseg = -qseg / (t1 - t0)
  if iseg < 1e-6
    echo "ERROR: the segment drew $&iseg A from its supply"
    quit 1
  end
  let pwr[k] = 1e6 * iseg * level
  destroy all
  let k = k + 1
end
let power = pwr[0]
let power41 = pwr[1]

echo "delay_min_ps = $&dmin"
echo "delay_max_ps = $&dmax"
echo "coarse_step_ps = $&coarse"
echo "fine_range_ps = $&frange"
echo "fine_span_steps = $&span"
echo "fine_step_max_ps = $&stepmax"
echo "lock_step_max_ps = $&lockstep"
echo "monotonic = $&monotonic"
echo "edge_skew_ps = $&skewmag"
echo "edge_skew_signed_ps = $&skew"
echo "power_uw = $&power"
echo "power_code41_uw = $&power41"
.endc

.end
