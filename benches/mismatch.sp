macrostrobe mismatch bench: slave segment against a quarter of the master line, biased from the reference

.include ../cells/rx.sp
.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include bias_reset.inc

.param target=1250p
.csparam target={target}
.csparam supply_level={vdd}

vsup vdd 0 {vdd}

* strobe through 50 ohm and the receiver into master, slave and the reference replica
* The receiver's own edges set the slave's fall against its rise. A kit buffer in
* its place put the mean falling-edge error at 19.2 ps at tt.
vclk clk 0 pulse(0 {vdd} 0.1n 60p 60p 1.6n 6n)
rclk clk clkr 50
xrx clkr din rclk vdd 0 rx
xrref din pdref vdd 0 rep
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
xr4 m4 r4 vdd 0 rep
cm4 m4 0 5f
xd4 m4 vdd 0 seg_input_load

* slave on ib5, loaded by a replica for the obuf first stage and a dummy segment input
xs5 din s5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib5 vdd 0 seg
xr5 s5 r5 vdd 0 rep
cs5 s5 0 5f
xd5 s5 vdd 0 seg_input_load

* replica outputs see the next stage
cr1 r1 0 5f
cr2 r2 0 5f
cr3 r3 0 5f
cr4 r4 0 5f
cr5 r5 0 5f

.options method=trap

.control
set num_threads=1

let level = supply_level
let vm = level / 2

* Lock codes of this sample. As the loop's walk does, the tap is the last one
* whose fine code 0 puts the master's rising edge before 1250 ps, then the fine
* code is halved down at that tap. Each probe is a short run that only asks
* whether m4 has risen by then, so no measure can miss its crossing. The taps
* are walked up from tap 1, because the typical corner locks at tap 0 or 1 and
* a halving from tap 5 cost two more probes a sample.
let lowtap = 0
let lowfine = 0
let highfine = 64
let tap = 1
let fine = 0
let walking = 1
let count = 0
while count < 16
  if walking
    if tap > 9
      let walking = 0
    end
  end
  if walking = 0
    if highfine - lowfine < 2
      break
    end
    let tap = lowtap
    let fine = floor((lowfine + highfine) / 2)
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
    let lvl = level * (floor(fine / 2^j) - 2 * floor(fine / 2^(j + 1)))
    alter vf$&j dc = $&lvl
    let j = j + 1
  end
  let short = 0.3n + target + 0.1n
  tran 10p $&short 0 20p
  meas tran inrise when v(din)=$&vm rise=1
  let probe = inrise + target
  meas tran atprobe find v(m4) at=$&probe
  let early = atprobe gt vm
  if walking
    if early
      let lowtap = tap
      let tap = tap + 1
    else
      let walking = 0
    end
  else
    if early
      let lowfine = fine
    else
      let highfine = fine
    end
  end
  destroy all
  let count = count + 1
end

* The search leaves lowfine as the last code whose master rises before
* 1250 ps, one fine step from the crossing, which is where the loop dithers.
* The 1.6 ns pulse lets the master's falling edge out by 3.4 ns.
let j = 0
while j < 6
  let lvl = level * (floor(lowfine / 2^j) - 2 * floor(lowfine / 2^(j + 1)))
  alter vf$&j dc = $&lvl
  let j = j + 1
end
tran 10p 3.6n 0 20p
meas tran mr trig v(din) val=$&vm rise=1 targ v(m4) val=$&vm rise=1
meas tran mf trig v(din) val=$&vm fall=1 targ v(m4) val=$&vm fall=1
meas tran sr trig v(din) val=$&vm rise=1 targ v(s5) val=$&vm rise=1
meas tran sf trig v(din) val=$&vm fall=1 targ v(s5) val=$&vm fall=1
let master_rise_ps = 1e12 * mr
let master_fall_ps = 1e12 * mf
let slave_rise_ps = 1e12 * sr
let slave_fall_ps = 1e12 * sf
let target_ps = 1e12 * target
echo "mismatch: lock codes tap $&lowtap fine $&lowfine"
if abs(master_rise_ps - target_ps) > 40
  echo "mismatch: no code puts the master within 40 ps of 1250 ps"
  quit 1
end

* Both edges are taken against the master's rising edge, the one the loop locks.
let quarter_error_rise_ps = slave_rise_ps - master_rise_ps / 4
let quarter_error_fall_ps = slave_fall_ps - master_rise_ps / 4
let quarter_error_ps = quarter_error_rise_ps
if abs(quarter_error_fall_ps) > abs(quarter_error_rise_ps)
  let quarter_error_ps = quarter_error_fall_ps
end
echo "master_ps = $&master_rise_ps"
echo "master_fall_ps = $&master_fall_ps"
echo "slave_rise_ps = $&slave_rise_ps"
echo "slave_fall_ps = $&slave_fall_ps"
echo "quarter_error_rise_ps = $&quarter_error_rise_ps"
echo "quarter_error_fall_ps = $&quarter_error_fall_ps"
echo "quarter_error_ps = $&quarter_error_ps"
.endc

.end
