* seg_fine: code DAC and two identical n-starved ramps, one for each input edge

.subckt seg_fine in out f0 f1 f2 f3 f4 f5 ibias vdd vss

* bias in, long and strongly inverted for matching
* At L = 4 (gm/ID 11) this pair set a third of a segment's delay variance from
* mismatch, and at L = 12 (gm/ID 7) about 6%. The widths are kept, because
* narrower devices at L = 8 moved the 2:1 ratio by up to 4% over corners.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
* 2:1 mirror, so vp carries 5 uA and a DAC unit is 1 uA
xmirror vp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=12 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xvp vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
* vp never moves with the code, so it can carry a large decoupling cap
xcvp vp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* code DAC, f high turns a leg off
* Units are 2/4 pfets at 1 uA, the current density of the earlier 2/2 units at
* 2 uA, with half the standing current. An off leg still runs into the dump, so
* the whole DAC draws 75 units (75 uA) always. At 0.5 uA a unit the vn diode's
* gm fell so far that the tail bias took over 10 ns to follow a code step.
* Switches scale with their leg (0.105 um a unit, 0.42 um at least).
* The fixed leg of 12 units sets the current at code 63. With 8 units the fine
* range at ss, 125 C was 5.3 coarse steps, and code 50 at tt already lay past
* the 800 MHz quarter period at tap 0, where the fine step is near 8 ps.
xlfix dfix vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12
xsfix vn vss dfix vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlb0 db0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb0 vn f0 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb1 db1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xsb1 vn f1 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb2 db2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xsb2 vn f2 db2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb3 db3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsb3 vn f3 db3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb4 db4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xsb4 vn f4 db4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlb5 db5 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xsb5 vn f5 db5 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3

* leg dumps
* An off leg goes to dump through a pfet like its own switch, so its drain sits
* where a conducting pfet switch holds it (0.8 to 1.2 V) whether the leg is on
* or off, and little charge reaches vn when it comes back on. With nfet dumps
* to vss the drains swung by 0.7 to 1 V and a code step put edges 120 to 180 ps
* outside the two codes' delays.
xkb0 dump fb0 db0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb1 dump fb1 db1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb2 dump fb2 db2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb3 dump fb3 db3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkb4 dump fb4 db4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xkb5 dump fb5 db5 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3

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

* dump level, at the current density of the vn diode
xdump dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* code current into vn
* Same length and current density as the tails, so each tail carries 3.5 times
* the DAC current. The diode and the tails have four times the gate area of the
* earlier 2.85/0.5 and 10/0.5 devices, whose offsets set about 5% of the ramp
* current.
xvn vn vn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail bias, one low-pass a ramp
* Each tail re-enters saturation at the opposite edge and kicks its gate with
* its channel charge, which grows with its gate area. At 800 MHz the next ramp
* starts 625 ps later, before the kick has gone, and with no more than the tail's
* own gate on the filter rise minus fall at tt, tap 0, code 48 was -10 ps at
* 800 MHz against -2 ps with edges 3 ns apart. The 3/3 lvt gates hold it to
* -8.3 ps. Larger ones (7/7) held it to -5 ps but loaded vn through the short
* resistor, and the tail bias then took over 10 ns to follow a code step.
* The kit draws high-po resistors only at fixed widths, so each one is 0.35 wide
* and 1.08 long, which keeps the 2.04 kOhm of the earlier 0.5 by 2 (within 1% at
* ss and ff).
xisot vn vnt vss sky130_fd_pr__res_high_po w=0.35 l=1.08
xcapt vss vnt vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xisoc vn vnc vss sky130_fd_pr__res_high_po w=0.35 l=1.08
xcapc vss vnc vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input complement
* Sized so that comp rises about as fast as the segment input does once the
* drawn wiring is on it (6.3 fF on comp, more than the gates it drives). At 3 um
* the drawn segment's falling edge at tap 0, code 0 was 16 ps slower than its
* rising edge at ss, 125 C.
xcompp comp in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=0.58 ps=6.36
xcompn comp in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* true ramp, falls when in rises
* The tail is steered to vdd through xsteert while in is low, so it stays in
* saturation and its drain waits near vdd instead of sharing charge with rampt.
* That current flows whatever the stage does, so the ramp node is kept small:
* precharge, input and steering devices are half their earlier widths, and the
* tail runs at half the earlier current. xsteert still carries the code-0 tail
* current, 260 uA.
xpret rampt in vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
xint rampt in tailt vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtailt tailt vnt vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.16
xsteert tailt in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* complement ramp, same circuit on comp
xprec rampc comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
xinc rampc comp tailc vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtailc tailc vnc vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.16
xsteerc tailc comp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sense inverters, identical with identical loads
* Each ramp ends on the threshold of its own copy of this inverter. The nfet is
* at minimum width, which lifts the threshold toward vdd and shortens the
* ramp, and the helper nfet clears the sense node one stage after the opposite
* input edge, so the output device it drives is off before the other side
* turns on.
xsensetp senset rampt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xsensetn senset rampt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhelpt senset comp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensecp sensec rampc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xsensecn sensec rampc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhelpc sensec in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up gate, and its twin load on sensec
xgatep gate senset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten gate senset vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=0.58 ps=4.16
xtwin vdd sensec vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* recombiner
* The pull-up takes the true path and the pull-down the complement path, and
* each is off before the other turns on, so out floats for the length of a
* ramp. The pull-up width sets rise minus fall (about 11 ps a micron at ss).
* Both are sized for the drawn load on out: 6.5 fF of wiring and 14 um of gates
* in the first coarse cell. xgaten keeps its 3 um, as a wider one slowed the
* falling edge more than it sped the rising one.
xoutp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xoutn out sensec vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16

.ends seg_fine
