macrostrobe segment bench: delay at the shortest code (tap 0, fine 0)

.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include ../cells/iref.sp
.include segment_common.inc

* time step limit, as in the segment bench
.param step=5p
.csparam step={step}

.control
set num_threads=1
option method=trap

* supply level for the code sources, kept in a shell variable across plots
op
let vop = v(vdd)
set supply = "$&vop"
destroy all
let level = $supply
let vm = 0.5 * level
alter vsel0 = $&level
let maxstep = step
let minstep = step / 2

tran $&minstep 9.3n 0 $&maxstep
let tr = -1
let tf = -1
meas tran tr trig v(din) val=$&vm rise=1 targ v(dout) val=$&vm rise=1
meas tran tf trig v(din) val=$&vm fall=2 targ v(dout) val=$&vm fall=2

* a failed measure leaves the figure unprinted, so the row fails
if tr <= 0 | tf <= 0
  echo "ERROR: a delay measure failed"
  quit 1
end

* the row holds the worse edge
let rise = 1e12 * tr
let fall = 1e12 * tf
let dmin = rise
if fall > dmin
  let dmin = fall
end
echo "delay_min_rise_ps = $&rise"
echo "delay_min_fall_ps = $&fall"
echo "delay_min_ps = $&dmin"
.endc

.end
