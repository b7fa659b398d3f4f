* macrostrobe analog core: receiver, master and slave lines, detector, divider, reference
* The blocks themselves come from the sign-off netlist or their own files; this level only wires them.

.subckt macrostrobe pad strobe ctl_clk w0 w1 w2 w3 w4 w5 w6 w7 harm0 harm1
+ en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ code0 code1 code2 code3 code4 code5 vdd vss

* receiver
xrx pad clk rclk vdd vss rx

* tap select fan-out, one kit buffer a line for all five segments
xbt0 tap0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_4
xbt1 tap1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_4
xbt2 tap2 vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_4
xbt3 tap3 vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_4
xbt4 tap4 vss vss vdd vdd sel4 sky130_fd_sc_hd__buf_4
xbt5 tap5 vss vss vdd vdd sel5 sky130_fd_sc_hd__buf_4
xbt6 tap6 vss vss vdd vdd sel6 sky130_fd_sc_hd__buf_4
xbt7 tap7 vss vss vdd vdd sel7 sky130_fd_sc_hd__buf_4
xbt8 tap8 vss vss vdd vdd sel8 sky130_fd_sc_hd__buf_4
xbt9 tap9 vss vss vdd vdd sel9 sky130_fd_sc_hd__buf_4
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

* fine code fan-out to the five code registers
xbc0 code0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbc1 code1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbc2 code2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbc3 code3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbc4 code4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbc5 code5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f
cd3 d3 vss 20f
cd4 d4 vss 20f
cd5 d5 vss 20f

* reference enable and trims through kit buffers
xben en vss vss vdd vdd enb sky130_fd_sc_hd__buf_1
xbi0 ti0 vss vss vdd vdd tib0 sky130_fd_sc_hd__buf_1
xbi1 ti1 vss vss vdd vdd tib1 sky130_fd_sc_hd__buf_1
xbi2 ti2 vss vss vdd vdd tib2 sky130_fd_sc_hd__buf_1
xbi3 ti3 vss vss vdd vdd tib3 sky130_fd_sc_hd__buf_1
xbi4 ti4 vss vss vdd vdd tib4 sky130_fd_sc_hd__buf_1
xbc0t tt0 vss vss vdd vdd ttb0 sky130_fd_sc_hd__buf_1
xbc1t tt1 vss vss vdd vdd ttb1 sky130_fd_sc_hd__buf_1
xbc2t tt2 vss vss vdd vdd ttb2 sky130_fd_sc_hd__buf_1
xbc3t tt3 vss vss vdd vdd ttb3 sky130_fd_sc_hd__buf_1

* reference, one output a segment
xiref enb tib0 tib1 tib2 tib3 tib4 ttb0 ttb1 ttb2 ttb3 ib1 ib2 ib3 ib4 ib5 vdd vss iref

* code registers, one a segment
xcr1 ctl_clk d0 d1 d2 d3 d4 d5 fa0 fa1 fa2 fa3 fa4 fa5 vdd vss codereg
xcr2 ctl_clk d0 d1 d2 d3 d4 d5 fb0 fb1 fb2 fb3 fb4 fb5 vdd vss codereg
xcr3 ctl_clk d0 d1 d2 d3 d4 d5 fc0 fc1 fc2 fc3 fc4 fc5 vdd vss codereg
xcr4 ctl_clk d0 d1 d2 d3 d4 d5 fd0 fd1 fd2 fd3 fd4 fd5 vdd vss codereg
xcr5 ctl_clk d0 d1 d2 d3 d4 d5 fe0 fe1 fe2 fe3 fe4 fe5 vdd vss codereg

* master line, each segment loaded by the next input and a replica
xs1 clk m1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fa0 fa1 fa2 fa3 fa4 fa5 ib1 vdd vss seg
xr1 m1 r1 vdd vss rep
xs2 m1 m2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fb0 fb1 fb2 fb3 fb4 fb5 ib2 vdd vss seg
xr2 m2 r2 vdd vss rep
xs3 m2 m3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fc0 fc1 fc2 fc3 fc4 fc5 ib3 vdd vss seg
xr3 m3 r3 vdd vss rep
xs4 m3 m4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fd0 fd1 fd2 fd3 fd4 fd5 ib4 vdd vss seg
xr4 m4 pdclk vdd vss rep
xdm4 m4 vdd vss seg_input_load

* slave segment, loaded by the output buffer and a dummy input
xs5 clk slave sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 fe0 fe1 fe2 fe3 fe4 fe5 ib5 vdd vss seg
xdm5 slave vdd vss seg_input_load
xob slave strobe vdd vss obuf

* detector reference through a matched replica
xrref clk pdref vdd vss rep

* detector and divider
xpd pdclk pdref rclk load w0 w1 w2 w3 w4 w5 w6 w7 vdd vss pd
xdiv rclk ctl_clk load vdd vss div8

* harmonic check on segment 2's spare replica, read by the logic at the minimum-delay point
xharm r2 pdref harm0 harm1 vdd vss harm
* harm's reference inverter copied on pdclk, so both detector inputs keep equal loads
xmhdn hdum pdclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhdp hdum pdclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
chdum hdum vss 2f
.ends
