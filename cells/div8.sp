* Divide-by-8 logic clock and word load strobe

.include div8_tspc.sp

.subckt div8 rclk ctl_clk load vdd vss

* input buffer
xmip1 ckb rclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; small load on rclk, which also clocks pd
xmin1 ckb rclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; drives two flop clocks and the route
xmin2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Ripple down counter, each stage toggles on the rise of the previous q.
* The count runs 0, 7, 6, ... 1, so q3 rises on 0 to 7 and falls on 4 to 3.
xt1 c1 ck c1 vdd vss div8_tspc
xmq1p q1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmq1n q1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xt2 c2 q1 c2 vdd vss div8_tspc
xmq2p q2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmq2n q2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xt3 c3 q2 c3 vdd vss div8_tspc
xmq3p q3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq3n q3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ctl_clk driver
xmcp1 q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 q3b q3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 ctl_clk q3b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  ; about 55 fF of logic clock and codereg load, 60 ps edges
xmcn2 ctl_clk q3b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Decode count 7 (q3, q2 and q1 high) and retime it on the next rclk rise, so
* load is high for exactly count 6, one input cycle after the ctl_clk rise, and
* the decoder's ripple glitches never reach it. The word then comes seven input
* cycles before the rise that reads it, time for the vote to run straight into
* the logic's sequencer, and three before the ctl_clk fall on which the code
* registers change, so the second word after a change is made on the new codes.
* A NAND and an inverter keep two gates between the counter's q1, which moves on
* the retiming edge, and the retiming flop's input, as the hold needs.
xmdn1 decb q3 dn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; three stacked nfets
xmdn2 dn1 q2 dn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdn3 dn2 q1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdp1 decb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp2 decb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp3 decb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdip dec decb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives the retiming flop's input stage
xmdin dec decb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtl dec ck loadb vdd vss div8_tspc
xmlp load loadb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives the pd word clock buffer and the route
xmln load loadb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwck ck vss 5f
cwq1 q1 vss 2f
cwq2 q2 vss 2f
cwq3b q3b vss 2f

.ends div8
