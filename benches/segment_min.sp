macrostrobe segment bench: delay at the shortest code (tap 0, fine 0), between two segments

.include ../cells/seg.sp
.include ../cells/seg_input_load.sp
.include ../cells/rep.sp
.include ../cells/iref.sp

vsup vdd 0 {vdd}

* reference at the trims that bring-up sets, searched with the bench supply at 0 V
.control
set bias_quiet = ( vsup )
.endc
.include bias.inc
xibload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xibload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* source: 50 ohm and a kit clock buffer into the segment before the one under test
* The input starts high, so the rising edge at 3.3 ns and the falling edge at
* 6.3 ns each follow an edge of the other sense.
vclk clk 0 pulse({vdd} 0 0.3n 60p 60p 2.94n 6n)
rclk clk clkr 50
xdrv clkr 0 0 vdd vdd drv sky130_fd_sc_hd__clkbuf_4
cdrv drv 0 2f

* three segments in a row at tap 0 and code 0, as the line holds them, each
* output with its replica and 5 fF of route
vsel0 sel0 0 0
xprev drv din sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib2 vdd 0 seg
xprerep din prerep vdd 0 rep
cprerep prerep 0 5f
cdin din 0 5f

xdut din dout sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib1 vdd 0 seg
xrep dout rout vdd 0 rep
cdout dout 0 5f
crout rout 0 5f

xnext dout nout sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib3 vdd 0 seg
xnextrep nout nrout vdd 0 rep
xnextload nout vdd 0 seg_input_load
cnout nout 0 5f
cnrout nrout 0 5f

* time step limit
.param step=5p
.csparam step={step}

.control
set num_threads=1
option method=trap

* supply level for the tap select, kept in a shell variable across plots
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
