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

* wiring, one cell pitch
cfout fout vss 1.0f
crout rout vss 1.0f
cturn turn vss 0.3f

.ends seg_coarse


* seg_coarse_out: cell 0, whose return NAND drives the segment output
* At tap 0 the edge passes only this cell's turn-around and return NANDs, so
* both are scaled up for the output load and the return NAND takes the edge
* from turn on the output side of its stack. For every other tap the edge
* enters the return NAND from rin at the bottom of the stack.
.subckt seg_coarse_out fin fout rin rout sel hin hinb hout houtb vdd vss

* forward NAND, three quarters of the line's
* It loads the fine stage's output, which sets the minimum delay.
xfn1 fout fin fmid vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfn2 fmid hin vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xfp1 fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xfp2 fout hin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn-around NAND
* The pfet is 2.4 times the nfet so that turn rises about as fast as it falls.
xtn1 turn fin tmid vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66
xtn2 tmid hinb vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=0.58 ps=8.66
xtp1 turn fin vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xtp2 turn hinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* return NAND, turn on the output side
* The rin nfet is only 1.5 times the turn nfet. At taps 1 to 9 the edge
* arrives on rin from the smaller line, and a heavier rin made that edge slow
* enough to skew rise against fall by 30 ps. The rin pfet width sets rise
* minus fall at taps 1 to 9 against tap 0 (about 3 ps a micron at ss).
xrn1 rout turn rmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xrn2 rmid rin vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xrp1 rout turn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xrp2 rout rin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* thermometer chain, static
xhn1 houtb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn2 houtb hin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp1 hmid sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42
xhp2 houtb hin hmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.42 ps=1.42
xin1 hout houtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 hout houtb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wiring
cfout fout vss 1.0f
crout rout vss 1.0f
cturn turn vss 0.3f

.ends seg_coarse_out
