* segment benches: supply, source, reference bias, codes, segment under test and its loads

vsup vdd 0 {vdd}
* the segment under test on its own supply, for its power
vseg vdds 0 {vdd}

* reference at the trims that bring-up sets, ib1 to the segment under test,
* searched with both bench supplies at 0 V
.control
set bias_quiet = ( vsup vseg )
.endc
.include bias.inc

* unused reference outputs, each on a copy of the fine stage's bias diode
xibload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xibload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xibload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xibload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* source: 50 ohm, a kit clock buffer, then the output cell of a segment at tap 0
* The segment under test takes its edge from the NAND pair that drives it in the
* line, loaded as in the line, because a kit buffer's sharper edge made the fine
* stage look faster than it is.
* The input starts high, so the rising edge at 3.3 ns and the falling edge at
* 6.3 ns each follow an edge of the other sense.
vclk clk 0 pulse({vdd} 0 0.3n 60p 60p 2.94n 6n)
rclk clk clkr 50
xdrv clkr 0 0 vdd vdd drv sky130_fd_sc_hd__clkbuf_4
cdrv drv 0 2f
xpre drv prefwd vdd din vdd 0 vdd prehout prehoutb vdd 0 seg_coarse_out
xprerep din prerep vdd 0 rep
cprerep prerep 0 5f
cdin din 0 5f

* codes, set by alter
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

xdut din dout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ f0 f1 f2 f3 f4 f5 ib1 vdds 0 seg

* loads as in the line: next segment input, replica, route to both
xnext dout vdd 0 seg_input_load
xrep dout rout vdd 0 rep
cdout dout 0 5f
crout rout 0 5f
