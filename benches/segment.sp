macrostrobe segment bench: delay against tap and fine code

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/seg.sp
.include ../cells/rep.sp

vsup vdd 0 {vdd}

* One 3 ns pulse through 50 ohm and a kit buffer. Only its two edges are
* measured, because the deck starts from its operating point; 3 ns is longer
* than the longest delay at the slow corner, so the output rises before the
* input falls, and the run stops 3 ns after the fall.
vclk clk 0 pulse(0 {vdd} 0.3n 60p 60p 2.94n 8n)
rclk clk clkr 50
xdrv clkr 0 0 vdd vdd din sky130_fd_sc_hd__clkbuf_4
cdin din 0 4f

* codes, set from the control block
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

iib vdd ib 10u
xdut din dout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ f0 f1 f2 f3 f4 f5 ib vdd 0 seg

* loads as in the line: next segment input, replica, route
cdout dout 0 5f
xrep dout rout vdd 0 rep
crout rout 0 5f
iibl vdd ibl 10u
xnext dout nout vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibl vdd 0 seg
cnout nout 0 5f

.control
set num_threads=1
option method=trap

* supply level for the code sources
op
let vop = v(vdd)
set supply = "$&vop"
destroy all
let level = $supply

* every code at tap 0, then every code at tap 9
let delay0 = 0 * vector(64)
let delay9 = 0 * vector(64)
let skew = 0 * vector(128)

let bad = 0
let k = 0
while k < 128
  let tap = 9 * floor(k / 64)
  let code = k - 64 * floor(k / 64)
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

  tran 10p 6.3n 0 20p
  let vm = 0.5 * level
  let tr = 1
  let tf = 1
  meas tran tr trig v(din) val=$&vm rise=1 targ v(dout) val=$&vm rise=1
  meas tran tf trig v(din) val=$&vm fall=1 targ v(dout) val=$&vm fall=1
  if tr > 0.999 | tf > 0.999
    let bad = 1
  end
  let point = 0.5e12 * (tr + tf)
  if tap = 0
    let delay0[code] = point
  else
    let delay9[code] = point
  end
  let skew[k] = 1e12 * (tr - tf)
  echo "point tap $&tap code $&code: rise $&tr fall $&tf"
  destroy all
  let k = k + 1
end

* a failed measure leaves the figures unprinted, so the rows fail
if bad > 0
  echo "ERROR: a delay measure failed"
else
  let dmin = delay0[0]
  let dmax = delay9[63]
  let coarse = (delay9[50] - delay0[50]) / 9
  let range0 = delay0[63] - delay0[0]
  let range9 = delay9[63] - delay9[0]
  let frange = range0
  if range9 < range0
    let frange = range9
  end
  let span = frange / coarse
  let above0 = delay0[63] - delay0[50]
  let above9 = delay9[63] - delay9[50]
  let above = above0
  if above9 < above0
    let above = above9
  end
  let abovesteps = above / coarse

  * steps in the lock window, and monotonicity over every code
  let stepmax = 0
  let lockstep = 0
  let monotonic = 1
  let n = 0
  while n < 63
    let step0 = delay0[n + 1] - delay0[n]
    let step9 = delay9[n + 1] - delay9[n]
    if step0 < 0 | step9 < 0
      let monotonic = 0
    end
    if n >= 50
      if abs(step0) > stepmax
        let stepmax = abs(step0)
      end
      if abs(step0) > lockstep
        let lockstep = abs(step0)
      end
      if abs(step9) > lockstep
        let lockstep = abs(step9)
      end
    end
    let n = n + 1
  end

  let skewmax = skew[0]
  let n = 1
  while n < 128
    if abs(skew[n]) > abs(skewmax)
      let skewmax = skew[n]
    end
    let n = n + 1
  end
  echo "delay_min_ps = $&dmin"
  echo "delay_max_ps = $&dmax"
  echo "coarse_step_ps = $&coarse"
  echo "fine_range_ps = $&frange"
  echo "fine_span_steps = $&span"
  echo "fine_step_max_ps = $&stepmax"
  echo "fine_above_walk_steps = $&abovesteps"
  echo "lock_step_max_ps = $&lockstep"
  echo "monotonic = $&monotonic"
  echo "edge_skew_ps = $&skewmax"
end
.endc

.end
