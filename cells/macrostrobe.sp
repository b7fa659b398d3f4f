* macrostrobe: the analog core with a supply net for every block, and the product top
* The blocks come from the sign-off netlist or their own files, so this file only wires them.

.subckt macrostrobe_core pad strobe ctl_clk w0 w1 w2 w3 w4 w5 w6 w7 harm0 harm1
+ en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ code0 code1 code2 code3 code4 code5 scode0 scode1 scode2 scode3 scode4 scode5
+ vdd_rx vdd_seg1 vdd_seg2 vdd_seg3 vdd_seg4 vdd_seg5 vdd_code vdd_rep
+ vdd_obuf vdd_pd vdd_div vdd_harm vdd_iref vdd_drv vss

* receiver
xrx pad clk rclk vdd_rx vss rx

* tap select fan-out, one kit buffer a line for all five segments
xbt0 tap0 vss vss vdd_drv vdd_drv sel0 sky130_fd_sc_hd__buf_4
xbt1 tap1 vss vss vdd_drv vdd_drv sel1 sky130_fd_sc_hd__buf_4
xbt2 tap2 vss vss vdd_drv vdd_drv sel2 sky130_fd_sc_hd__buf_4
xbt3 tap3 vss vss vdd_drv vdd_drv sel3 sky130_fd_sc_hd__buf_4
xbt4 tap4 vss vss vdd_drv vdd_drv sel4 sky130_fd_sc_hd__buf_4
xbt5 tap5 vss vss vdd_drv vdd_drv sel5 sky130_fd_sc_hd__buf_4
xbt6 tap6 vss vss vdd_drv vdd_drv sel6 sky130_fd_sc_hd__buf_4
xbt7 tap7 vss vss vdd_drv vdd_drv sel7 sky130_fd_sc_hd__buf_4
xbt8 tap8 vss vss vdd_drv vdd_drv sel8 sky130_fd_sc_hd__buf_4
xbt9 tap9 vss vss vdd_drv vdd_drv sel9 sky130_fd_sc_hd__buf_4
* select route across five segments, about 150 um each
csel0 sel0 vss 25f
csel1 sel1 vss 25f
csel2 sel2 vss 25f
csel3 sel3 vss 25f
csel4 sel4 vss 25f
csel5 sel5 vss 25f
csel6 sel6 vss 25f
csel7 sel7 vss 25f
csel8 sel8 vss 25f
csel9 sel9 vss 25f

* master code fan-out to four code registers
xbc0 code0 vss vss vdd_drv vdd_drv d0 sky130_fd_sc_hd__buf_2
xbc1 code1 vss vss vdd_drv vdd_drv d1 sky130_fd_sc_hd__buf_2
xbc2 code2 vss vss vdd_drv vdd_drv d2 sky130_fd_sc_hd__buf_2
xbc3 code3 vss vss vdd_drv vdd_drv d3 sky130_fd_sc_hd__buf_2
xbc4 code4 vss vss vdd_drv vdd_drv d4 sky130_fd_sc_hd__buf_2
xbc5 code5 vss vss vdd_drv vdd_drv d5 sky130_fd_sc_hd__buf_2
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f
cd3 d3 vss 20f
cd4 d4 vss 20f
cd5 d5 vss 20f

* slave code lines, with their own register
xbs0 scode0 vss vss vdd_drv vdd_drv sd0 sky130_fd_sc_hd__buf_2
xbs1 scode1 vss vss vdd_drv vdd_drv sd1 sky130_fd_sc_hd__buf_2
xbs2 scode2 vss vss vdd_drv vdd_drv sd2 sky130_fd_sc_hd__buf_2
xbs3 scode3 vss vss vdd_drv vdd_drv sd3 sky130_fd_sc_hd__buf_2
xbs4 scode4 vss vss vdd_drv vdd_drv sd4 sky130_fd_sc_hd__buf_2
xbs5 scode5 vss vss vdd_drv vdd_drv sd5 sky130_fd_sc_hd__buf_2
* route from the logic, as the master's lines
csd0 sd0 vss 20f
csd1 sd1 vss 20f
csd2 sd2 vss 20f
csd3 sd3 vss 20f
csd4 sd4 vss 20f
csd5 sd5 vss 20f

* reference enable and trims through kit buffers
xben en vss vss vdd_drv vdd_drv enb sky130_fd_sc_hd__buf_1
xbi0 ti0 vss vss vdd_drv vdd_drv tib0 sky130_fd_sc_hd__buf_1
xbi1 ti1 vss vss vdd_drv vdd_drv tib1 sky130_fd_sc_hd__buf_1
xbi2 ti2 vss vss vdd_drv vdd_drv tib2 sky130_fd_sc_hd__buf_1
xbi3 ti3 vss vss vdd_drv vdd_drv tib3 sky130_fd_sc_hd__buf_1
xbi4 ti4 vss vss vdd_drv vdd_drv tib4 sky130_fd_sc_hd__buf_1
xbc0t tt0 vss vss vdd_drv vdd_drv ttb0 sky130_fd_sc_hd__buf_1
xbc1t tt1 vss vss vdd_drv vdd_drv ttb1 sky130_fd_sc_hd__buf_1
xbc2t tt2 vss vss vdd_drv vdd_drv ttb2 sky130_fd_sc_hd__buf_1
xbc3t tt3 vss vss vdd_drv vdd_drv ttb3 sky130_fd_sc_hd__buf_1

* reference, one output a segment
xiref enb tib0 tib1 tib2 tib3 tib4 ttb0 ttb1 ttb2 ttb3 ib1 ib2 ib3 ib4 ib5 vdd_iref vss iref

* code registers, one a segment
xcr1 ctl_clk d0 d1 d2 d3 d4 d5 fa0 fa1 fa2 fa3 fa4 fa5 vdd_code vss codereg
xcr2 ctl_clk d0 d1 d2 d3 d4 d5 fb0 fb1 fb2 fb3 fb4 fb5 vdd_code vss codereg
xcr3 ctl_clk d0 d1 d2 d3 d4 d5 fc0 fc1 fc2 fc3 fc4 fc5 vdd_code vss codereg
xcr4 ctl_clk d0 d1 d2 d3 d4 d5 fd0 fd1 fd2 fd3 fd4 fd5 vdd_code vss codereg
xcr5 ctl_clk sd0 sd1 sd2 sd3 sd4 sd5 fe0 fe1 fe2 fe3 fe4 fe5 vdd_code vss codereg

* drive copies
* Segment 1, the slave and the reference path each take the edge of a segment's
* output stage with a segment's load (one segment input and one replica), so no
* segment is driven by the receiver's sharper edge. The reference's copy keeps
* the rising lock free of the copy's own delay.
xdrv1 clk seg1_in vdd_rep vss segdrv
xrd1 seg1_in rd1 vdd_rep vss rep
xdrv5 clk slave_in vdd_rep vss segdrv
xrd5 slave_in rd5 vdd_rep vss rep
xdrvr clk ref_in vdd_rep vss segdrv
xdmr ref_in vdd_rep vss seg_input_load

* master line, each segment loaded by the next input and a replica
xs1 seg1_in m1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fa0 fa1 fa2 fa3 fa4 fa5 ib1 vdd_seg1 vss seg
xr1 m1 r1 vdd_rep vss rep
xs2 m1 m2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fb0 fb1 fb2 fb3 fb4 fb5 ib2 vdd_seg2 vss seg
xr2 m2 r2 vdd_rep vss rep
xs3 m2 m3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fc0 fc1 fc2 fc3 fc4 fc5 ib3 vdd_seg3 vss seg
xr3 m3 r3 vdd_rep vss rep
xs4 m3 m4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fd0 fd1 fd2 fd3 fd4 fd5 ib4 vdd_seg4 vss seg
xr4 m4 pdclk vdd_rep vss rep
xdm4 m4 vdd_rep vss seg_input_load

* slave segment, loaded by the output buffer and a dummy input
xs5 slave_in slave sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fe0 fe1 fe2 fe3 fe4 fe5 ib5 vdd_seg5 vss seg
xdm5 slave vdd_rep vss seg_input_load
xob slave strobe vdd_obuf vss obuf

* detector reference through a matched replica
xrref ref_in pdref vdd_rep vss rep

* detector and divider
xpd pdclk pdref rclk load w0 w1 w2 w3 w4 w5 w6 w7 vdd_pd vss pd
xdiv rclk ctl_clk load vdd_div vss div8

* harmonic check on segment 2's spare replica, read by the logic at the minimum-delay point
xharm r2 pdref harm0 harm1 vdd_harm vss harm
* harm's reference inverter copied on pdclk, so both detector inputs keep equal loads
xmhdn hdum pdclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhdp hdum pdclk vdd_harm vdd_harm sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
chdum hdum vss 2f
.ends macrostrobe_core

* product top, every block on vdd
.subckt macrostrobe pad strobe ctl_clk w0 w1 w2 w3 w4 w5 w6 w7 harm0 harm1
+ en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ code0 code1 code2 code3 code4 code5 scode0 scode1 scode2 scode3 scode4 scode5
+ vdd vss
xcore pad strobe ctl_clk w0 w1 w2 w3 w4 w5 w6 w7 harm0 harm1
+ en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ code0 code1 code2 code3 code4 code5 scode0 scode1 scode2 scode3 scode4 scode5
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vss macrostrobe_core
.ends macrostrobe
