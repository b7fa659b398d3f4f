macrostrobe segment bench: delay at the shortest code (tap 0, fine 0)

* The segment configuration's one row is the delay at the shortest code, so
* this deck runs that code alone; benches/segment.sp sweeps every code.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/seg.sp
.include ../cells/rep.sp

vsup vdd 0 {vdd}

* 125 MHz clock through 50 ohm and a kit buffer, as in the sweep bench
vclk clk 0 pulse(0 {vdd} 0.3n 60p 60p 3.94n 8n)
rclk clk clkr 50
xdrv clkr 0 0 vdd vdd din sky130_fd_sc_hd__clkbuf_4
cdin din 0 4f

* tap 0 selected, fine code 0
vsel0 sel0 0 {vdd}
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
tran 10p 8n 0 20p
let vm = 0.5 * v(vdd)[0]
let tr = 1
let tf = 1
meas tran tr trig v(din) val=$&vm rise=1 targ v(dout) val=$&vm rise=1
meas tran tf trig v(din) val=$&vm fall=1 targ v(dout) val=$&vm fall=1
* a failed measure leaves the figure unprinted, so the row fails
if tr > 0.999 | tf > 0.999
  echo "ERROR: a delay measure failed"
else
  let dmin = 0.5e12 * (tr + tf)
  echo "delay_min_ps = $&dmin"
end
.endc

.end
