macrostrobe carry bench: fine step across the DAC's top carry at tap 0

.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include ../cells/iref.sp
.include segment_common.inc

* time step limit, as in the segment bench
.param step=5p
.csparam step={step}
.csparam supply={vdd}

.control
set num_threads=1
option method=trap

let level = supply
let vm = 0.5 * level
alter vsel0 = $&level
let maxstep = step
let minstep = step / 2

* transients on KLU, after the bias include's trim search on the default solver
option klu
save v(din) v(dout)

* codes 30 to 33: the step 31 to 32 turns the MSB leg on and the five lower
* legs off, and the steps on either side of it give the local LSB, since the
* delay curve bends too much over the range for a mean step to serve
let rise = vector(4)
let fall = vector(4)
let k = 0
while k < 4
  let code = 30 + k
  let j = 0
  while j < 6
    let lvl = level * (floor(code / 2^j) - 2 * floor(code / 2^(j + 1)))
    alter vf$&j = $&lvl
    let j = j + 1
  end
  * the segment bench's stop at tap 0, set by code 63, well past these codes' edges
  tran $&minstep 7.95n 0 $&maxstep
  let tr = -1
  let tf = -1
  meas tran tr trig v(din) val=$&vm rise=1 targ v(dout) val=$&vm rise=1
  meas tran tf trig v(din) val=$&vm fall=2 targ v(dout) val=$&vm fall=2
  if tr <= 0 | tf <= 0
    echo "ERROR: a delay measure failed at code $&code"
    quit 1
  end
  let rise[k] = 1e12 * tr
  let fall[k] = 1e12 * tf
  let rnow = rise[k]
  let fnow = fall[k]
  echo "point tap 0 code $&code: rise $&rnow ps, fall $&fnow ps"
  destroy all
  let k = k + 1
end

.endc

* carry figures from rise and fall, in a control block of their own
.include carry_dnl.inc

.end
