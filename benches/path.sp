macrostrobe path bench: pad to sampler inputs through rx, the slave's drive, slave seg and obuf

.include ../cells/rx.sp
.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include ../cells/segdrv.sp
.include ../cells/obuf.sp
.include sampler_load.sp

* reference at its bring-up trims, searched with the bench's supply at 0 V
.control
set bias_quiet = ( vvdd )
.endc
.include bias.inc

.param rate_mhz=800
.param tper={1e-6/rate_mhz}
.param tedge=60p
.csparam tper={tper}
.csparam supply={vdd}

vvdd vdd 0 {vdd}

* strobe source, 50 ohm
* The pulse width leaves out one edge time, so the 50% crossings are exactly half a period apart.
vsrc src 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rsrc src pad 50

* receiver
xrx pad clk rclk vdd 0 rx

* rclk load: the clock input inverters of pd and div8 with what they drive
.subckt rclk_clock_inputs ck vdd vss
xpdn dck ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdp dck ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cpd dck vss 25f
xdivn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdiv ckb vss 10f
.ends rclk_clock_inputs
xrload rclk vdd 0 rclk_clock_inputs

* clk drives segment 1, the slave and the detector's reference replica, each
* through a segment output stage loaded as a segment output
xd1 clk d1 vdd 0 segdrv
xmaster d1 vdd 0 seg_input_load
xd1rep d1 d1r vdd 0 rep
xdref clk dref vdd 0 segdrv
xdrefin dref vdd 0 seg_input_load
xref dref pdref vdd 0 rep
* pd ref input with its dummy gates
cpdref pdref 0 10f
xd5 clk d5 vdd 0 segdrv
xd5rep d5 d5r vdd 0 rep

* codes of the slave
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

* slave seg on ib5, loaded by obuf and a dummy segment input
xslave d5 slave sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 f0 f1 f2 f3 f4 f5 ib5 vdd 0 seg
xdummy slave vdd 0 seg_input_load

* the master segments' reference outputs, on copies of the fine stage's diode
xib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xib3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* output buffer, route and sixteen samplers
xobuf slave strobe vdd 0 obuf
xroute strobe near far 0 sampler_route
xsa1 near vdd 0 sampler_clk_load
xsa2 near vdd 0 sampler_clk_load
xsa3 near vdd 0 sampler_clk_load
xsa4 near vdd 0 sampler_clk_load
xsa5 near vdd 0 sampler_clk_load
xsa6 near vdd 0 sampler_clk_load
xsa7 near vdd 0 sampler_clk_load
xsa8 near vdd 0 sampler_clk_load
xsa9 far vdd 0 sampler_clk_load
xsa10 far vdd 0 sampler_clk_load
xsa11 far vdd 0 sampler_clk_load
xsa12 far vdd 0 sampler_clk_load
xsa13 far vdd 0 sampler_clk_load
xsa14 far vdd 0 sampler_clk_load
xsa15 far vdd 0 sampler_clk_load
xsa16 far vdd 0 sampler_clk_load

.options method=trap

.control
set num_threads=1

let level = supply
let vm = level / 2

* The transients run on KLU, after the reference's trim search in the bias
* include, which stays on the default solver so that its codes and ib1 hold.
option klu
save v(pad) v(d5) v(slave) v(near) v(far)

* The loop holds taps 0 to 9 at any fine code, so the slave is run at the four
* corners of that range and the duty farthest from 50% is kept. Cycle 4 is
* read, which is well past the operating point's start-up at both rates.
let taps = vector(4)
let fines = vector(4)
let taps[0] = 0
let taps[1] = 0
let taps[2] = 9
let taps[3] = 9
let fines[0] = 0
let fines[1] = 63
let fines[2] = 0
let fines[3] = 63
let duties = 0 * vector(8)
* Each run ends about 1.3 ns after the last edge it reads at tt (far samplers,
* fifth rise, tap 9, fine 63), which leaves room for the slower corners.
let stop = 4.25 * tper + 3n
let tstep = tper / 200

let k = 0
while k < 4
  let j = 0
  while j < 10
    let lvl = 0
    if j = taps[k]
      let lvl = level
    end
    alter vsel$&j dc = $&lvl
    let j = j + 1
  end
  let j = 0
  while j < 6
    let lvl = level * (floor(fines[k] / 2^j) - 2 * floor(fines[k] / 2^(j + 1)))
    alter vf$&j dc = $&lvl
    let j = j + 1
  end

  tran $&tstep $&stop 0 $&tstep
  meas tran highnear trig v(near) val=$&vm rise=4 targ v(near) val=$&vm fall=4
  meas tran periodnear trig v(near) val=$&vm rise=4 targ v(near) val=$&vm rise=5
  meas tran highfar trig v(far) val=$&vm rise=4 targ v(far) val=$&vm fall=4
  meas tran periodfar trig v(far) val=$&vm rise=4 targ v(far) val=$&vm rise=5
  let duties[2 * k] = 100 * highnear / periodnear
  let duties[2 * k + 1] = 100 * highfar / periodfar
  let dn = duties[2 * k]
  let df = duties[2 * k + 1]
  let tp = taps[k]
  let fc = fines[k]
  echo "path: tap $&tp fine $&fc duty $&dn % near, $&df % far"

  * Insertion is pad to the far samplers less the slave segment alone, so it
  * holds rx, the slave's segdrv, obuf and the route.
  if k = 0
    meas tran pathrise trig v(pad) val=$&vm rise=4 targ v(far) val=$&vm rise=4
    meas tran pathfall trig v(pad) val=$&vm fall=4 targ v(far) val=$&vm fall=4
    meas tran segrise trig v(d5) val=$&vm rise=4 targ v(slave) val=$&vm rise=4
    meas tran segfall trig v(d5) val=$&vm fall=4 targ v(slave) val=$&vm fall=4
    let insertion_ps = 1e12 * (pathrise + pathfall - segrise - segfall) / 2
    set insertion = "$&insertion_ps"
  end
  destroy all
  let k = k + 1
end

let worst = 0
let m = 1
while m < 8
  if abs(duties[m] - 50) > abs(duties[worst] - 50)
    let worst = m
  end
  let m = m + 1
end
let duty_pct = duties[worst]
let duty_min_pct = vecmin(duties)
let duty_max_pct = vecmax(duties)
echo "duty_pct = $&duty_pct"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "insertion_ps = $insertion"
.endc

.end
