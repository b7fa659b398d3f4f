* seg_fine: code DAC and two identical n-starved ramps, one for each input edge

.subckt seg_fine in out f0 f1 f2 f3 f4 f5 ibias vdd vss

* bias in, long for matching
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
* 1:1 mirror, so vp carries 10 uA and a DAC unit is 2 uA
xmirror vp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xvp vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
* vp never moves with the code, so it can carry a large decoupling cap
xcvp vp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* code DAC, f high turns a leg off
* Units are 2/2 pfets. Switches scale with their leg (0.21 um a unit) to keep
* their drop small next to the leg's Vsd.
* The fixed leg has 8 units rather than 9, which widens the fine range by
* about a tenth. At ss, 125 C the range was only 3.0 coarse steps once the
* reference is trimmed up to 10 uA.
xlfix dfix vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsfix vn vss dfix vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlb0 db0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb0 vn f0 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb1 db1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xsb1 vn f1 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb2 db2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xsb2 vn f2 db2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb3 db3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsb3 vn f3 db3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlb4 db4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xsb4 vn f4 db4 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xlb5 db5 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xsb5 vn f5 db5 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.95 as=1.95 pd=14 ps=14

* leg dumps
* An off leg goes to dump through a pfet like its own switch, so its drain sits
* where a conducting pfet switch holds it (1.0 to 1.25 V) whether the leg is on
* or off, and little charge reaches vn when it comes back on. With nfet dumps
* to vss the drains swung by 0.7 to 1 V and a code step put edges 120 to 180 ps
* outside the two codes' delays.
xkb0 dump fb0 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb1 dump fb1 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb2 dump fb2 db2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkb3 dump fb3 db3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xkb4 dump fb4 db4 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xkb5 dump fb5 db5 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.95 as=1.95 pd=14 ps=14

* inverted bits
* The weak pull-up lets fb rise slowly, so a dump lets go of its leg only
* after the vn switch of that leg conducts.
xfbp0 fb0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbn0 fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfbp1 fb1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbn1 fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfbp2 fb2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbn2 fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfbp3 fb3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbn3 fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfbp4 fb4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbn4 fb4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfbp5 fb5 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbn5 fb5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dump level
* A diode near vn's level keeps each dump switch conducting the way its vn
* switch does. It sits within about 0.1 V of vn from code 16 to 32 at tt.
xdump dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* code current into vn
* Same current density as the tails, so each tail carries 3.5 times the DAC current.
xvn vn vn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.85 l=0.5 nf=1 ad=0.827 as=0.827 pd=6.28 ps=6.28
cvn vn vss 2f

* tail bias, one low-pass a ramp
* Each tail re-enters saturation at the opposite edge and kicks its gate. On a
* shared vn that kick landed during the other ramp and skewed rise against fall
* by up to 25 ps at code 63, so each tail gets its own filtered copy of vn.
* A longer time constant filters code steps better but left the kick of the
* previous edge on the gate, and rise minus fall then moved by 7 ps with the code.
xisot vn vnt vss sky130_fd_pr__res_high_po w=0.5 l=4
xcapt vss vnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xisoc vn vnc vss sky130_fd_pr__res_high_po w=0.5 l=4
xcapc vss vnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input complement
* Sized so that comp rises about as fast as the segment input does. A sharper
* comp edge shortened the complement ramp at code 0 only and made rise minus
* fall move by 9 ps over the code.
xcompp comp in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xcompn comp in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* true ramp, falls when in rises
* xsteert carries the tail current while in is low, so the tail stays in
* saturation and its drain waits near vdd instead of sharing charge with rampt.
* It must carry the full code-0 current. At 1.5 um it could not, the tail
* dropped into triode while idle, and codes 0 to 16 gave almost the same delay.
xpret rampt in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xint rampt in tailt vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xtailt tailt vnt vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xsteert tailt in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
crampt rampt vss 0.5f

* complement ramp, same circuit on comp
xprec rampc comp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinc rampc comp tailc vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xtailc tailc vnc vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xsteerc tailc comp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
crampc rampc vss 0.5f

* sense inverters, identical with identical loads
* Each ramp ends on the threshold of its own copy of this inverter. The helper
* nfet clears the sense node one stage after the opposite input edge, so the
* output device it drives is off before the other side turns on.
xsensetp senset rampt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xsensetn senset rampt vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhelpt senset comp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensecp sensec rampc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xsensecn sensec rampc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhelpc sensec in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up gate, and its twin load on sensec
xgatep gate senset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten gate senset vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xtwin vdd sensec vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* recombiner
* The pull-up takes the true path and the pull-down the complement path, and
* each is off before the other turns on, so out floats for the length of a
* ramp. The pull-up width sets rise minus fall (about 11 ps a micron at ss).
xoutp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=0.58 ps=4.76
xoutn out sensec vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16

.ends seg_fine
