* rx: CMOS clock receiver with matched clk and rclk buffers

.subckt rx pad clk rclk vdd vss

* input inverter
* Wp/Wn = 2.75 (not 3) centres the clk duty between the slow and fast corners.
xmn1 n1 pad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 n1 pad vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08

* common stage, fans out to both branches
* The nfet is narrow, so the falling edge waits here for the time that the
* output stage's wide nfet gains. At 0.75 um the reference's duty fell by 1.5%
* and the harmonic check misread its 54% case at ss.
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* wire to the branch split
cw2 n2 vss 2f

* clk branch, about fanout 2.5 a stage into the three segdrv copies (segment 1,
* the slave and the reference path) and the route
xmn3c n3c n2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmp3c n3c n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The nfet is wider than the pfet, sized when clk drove segment 1 and the slave
* directly, because the fine stage's complement path wants a sharp falling edge.
* At 3 um the slave segment's fall ran 13 to 26 ps behind its rise at 800 MHz,
* against 2 to 19 ps at 8 um (probe at 0.75 um in the common stage). The
* segments now take their edges from segdrv copies, which the path and
* word-gap benches measure through this branch.
xmn4c clk n3c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp4c clk n3c vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
* route to the three segdrv copies, about 200 um
cwc clk vss 30f

* rclk branch, a copy of the clk branch
* The div8 and pd clock inputs are local inverters of about the same load as the clk side.
xmn3r n3r n2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmp3r n3r n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn4r rclk n3r vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp4r rclk n3r vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
* route to div8 and pd, about 150 um
cwr rclk vss 20f

.ends rx
