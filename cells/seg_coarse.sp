* seg_coarse: cells of the mirror NAND delay line

* The one-hot select becomes a thermometer along the line. hin is high when the
* tap lies above this cell and hinb is its complement. Cells past the tap block
* the forward edge and hold their return output high, so the return NAND of the
* selected cell always sees rin = 1, whatever the tap.
*
* Every tap adds one forward and one return NAND of the same size and load, so
* an edge takes one pull-down and one pull-up a tap and rise minus fall does not
* build up along the line. The input that carries the edge sits on the output
* side of each stack, and the static input below it is twice as wide, because
* an edge entering at the bottom of the stack was 30% slower at ss. Devices of
* 2 um and more are folded in two, as they will be drawn, with the output on
* the shared drain.
.subckt seg_coarse fin fout rin rout sel hin hinb hout houtb vdd vss

* forward NAND
xfn1 fout fin fmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
xfn2 fmid hin vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xfp1 fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xfp2 fout hin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn-around NAND, small
* It carries an edge only in the selected cell, and its input loads every
* forward output, so it is kept small. Its pull-down is wider than its size
* would suggest because a slow fall on turn delays the return NAND's rising
* edge much more than its falling one (lvt nfet against a plain pfet), and
* rise minus fall then alternates with the tap by about 25 ps at ss.
xtn1 turn fin tmid vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtn2 tmid hinb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=0.58 ps=3.76
xtp1 turn fin vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.574 as=0.574 pd=4.54 ps=4.54
xtp2 turn hinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* return NAND, same as the forward one
* The pull-up on turn stays full width, because it drives the rising edge in
* the selected cell.
xrn1 rout rin rmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
xrn2 rmid turn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xrp1 rout rin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xrp2 rout turn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* dummy turn-around input on rout, so it carries the load of fout
xdn1 dum rout dmid vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdn2 dmid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=0.58 ps=3.76
xdp1 dum rout vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.574 as=0.574 pd=4.54 ps=4.54
xdp2 dum vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* thermometer chain, static
xhn1 houtb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn2 houtb hin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp1 hmid sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42
xhp2 houtb hin hmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.42 ps=1.42
xin1 hout houtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 hout houtb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends seg_coarse


* seg_coarse_feed: cell 1, whose return NAND drives the rin input of cell 0
* Tap 1 is the only tap that turns around here, so its turn-around NAND and the
* turn side of its return NAND are scaled up to bring the tap 0 to tap 1 step
* near the others. Every tap above 1 still enters the return NAND from rin on
* top, as in the line.
.subckt seg_coarse_feed fin fout rin rout sel hin hinb hout houtb vdd vss

* forward NAND, as in the line
xfn1 fout fin fmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
xfn2 fmid hin vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xfp1 fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xfp2 fout hin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn-around NAND, about twice the line's
* Its input loads the forward output of cell 0 on every tap above 0, so it
* stops short of the size of cell 0's own turn-around NAND.
xtn1 turn fin tmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xtn2 tmid hinb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xtp1 turn fin vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xtp2 turn hinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* return NAND, rin on top
* The rin devices are about one and a half times the line's, enough for the
* rin load of cell 0 while adding little to the return output of cell 2. The
* rin pfet trims rise minus fall at taps 2 to 9, and it is sensitive. The turn
* side is twice the line's, because it carries only tap 1.
xrn1 rout rin rmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xrn2 rmid turn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xrp1 rout rin vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=0.58 ps=8.16
xrp2 rout turn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* No dummy on rout. The return output here drives cell 0, not a forward NAND,
* so there is no forward output whose load it must match.

* thermometer chain, static
xhn1 houtb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn2 houtb hin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp1 hmid sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42
xhp2 houtb hin hmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.42 ps=1.42
xin1 hout houtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 hout houtb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends seg_coarse_feed


* seg_coarse_out: cell 0, whose return NAND drives the segment output
* At tap 0 the edge passes only this cell's turn-around and return NANDs, so
* both are scaled up for the output load and the return NAND takes the edge
* from turn on the output side of its stack. For every other tap the edge
* enters the return NAND from rin at the bottom of the stack. This pair is
* faster than a turn-around pair of the line, and the difference would all land
* in the tap 0 to tap 1 step. The forward and rin sides here and cell 1 are
* sized to take part of it out and to split the rest over the first two steps.
.subckt seg_coarse_out fin fout rin rout sel hin hinb hout houtb vdd vss

* forward NAND, seven eighths of the line's
* Its input loads the fine stage's output, which sets the minimum delay, and
* its output drives the larger turn-around NAND of cell 1. The static hin nfet
* is wide because it costs the fine stage nothing.
xfn1 fout fin fmid vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xfn2 fmid hin vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
xfp1 fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=0.58 ps=4.66
xfp2 fout hin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn-around NAND
* The pfet is 2.4 times the nfet so that turn rises about as fast as it falls.
* A third wider than the line's first cut, for the drawn turn net (3.85 fF): the
* minimum delay at ss gained about 6 ps for the 2.8 um of gate it adds to fwd0.
xtn1 turn fin tmid vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 nf=2 ad=0.4785 as=0.957 pd=0.58 ps=4.46
xtn2 tmid hinb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xtp1 turn fin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xtp2 turn hinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* return NAND, turn on the output side
* The rin nfet at the bottom is 2.25 times the turn nfet. It is on at tap 0,
* so its width shortens the falling edge of the minimum delay too, and cell 1
* is sized to drive it. The turn pfet is a micron wider than the rin pfet to
* pull the rising edge at tap 0 toward the falling one. The rin pfet carries
* the rising output at taps 1 to 9 and sets their rise minus fall.
xrn1 rout turn rmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xrn2 rmid rin vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=0.58 ps=10.16
xrp1 rout turn vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=0.58 ps=10.16
xrp2 rout rin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* thermometer chain, static
xhn1 houtb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn2 houtb hin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp1 hmid sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42
xhp2 houtb hin hmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.42 ps=1.42
xin1 hout houtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 hout houtb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends seg_coarse_out
