* harm: harmonic check, the detector reference sampled on both edges of segment 2's replica

.subckt harm clk ref h0 h1 vdd vss

* reference buffer
* One small inverter is all that pdref sees. macrostrobe puts the same inverter on
* pdclk, so the two replicas into the detector keep equal loads.
xmrn refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrp refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* data and clock chains
* Each flop takes a rising d at its threshold (a pulled down by the nfet),
* because a rising a through the two series pfets needs about 60 ps of setup.
* h0 takes ref through three inverters against two on its clock, h1 through two
* against three on its own chain. The sum of the two flops' offsets decides
* whether both thresholds can sit on one side of T, and it stays within 11 ps
* at every corner and crossing. With one inverter on h1's clock and a lighter
* clk, both offsets were negative and their sum reached -99 ps at ss, so a
* master up to 99 ps above T could read as below.
xmr2n refbb refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr2p refbb refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmr3n refbbb refbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr3p refbbb refbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmc1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmc1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmc2n ckr ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2p ckr ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* h1's flop samples later on a slow clock edge, so its chain tapers up
xmc3n cka clk vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmc3p cka clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmc4n ckc cka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4p ckc cka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5n ckf ckc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc5p ckf ckc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clk load
* The check compares ref's edges with clk's, so the two replica outputs must
* switch alike. This dummy brings clk's load up to pdref's (detector input and
* its dummies). Without it r2 switched 9 to 16 ps ahead of pdref, which moved
* both thresholds the same way.
xmckd vss clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16

* samplers, h0 is ref at the clk rise and h1 its complement at the clk fall
xf0 refbbb ckr h0 vdd vss harm_flop
xf1 refbb ckf h1 vdd vss harm_flop

* wire load
cwcka cka vss 1f
cwckb ckb vss 1f
cwckc ckc vss 1f
cwckr ckr vss 2f
cwckf ckf vss 2f
cwrefbb refbb vss 1f
cwrefbbb refbbb vss 1f

.ends harm

* TSPC flop with a keeper and a static output, q = !d at the ck rise
.subckt harm_flop d ck q vdd vss

* input stage
xmp1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmp2 a ck a1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* evaluate stage
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2 b a b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn3 b1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output stage
xmp4 x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmn4 x ck x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn5 x1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* keeper loop and output
xmyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmyn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkp x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkn x y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmop q y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon q y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends harm_flop
