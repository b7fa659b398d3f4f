* seg_input_load: what a segment input presents, for the dummy loads on segment
* four and on the slave. Every gate of the fine stage on its input is copied:
* the complement inverter, the true ramp's precharge and input devices, its
* steering pfet and the complement sense node's helper. The tail is left out,
* so the Miller charge of the input nfet is above the real input's,
* whose source sits on the tail. The capacitors are the drawn segment's, from
* its merged extraction: in, comp, rampt, tailt and sensec.
.subckt seg_input_load in vdd vss

* input wiring, the whole extracted capacitance of in, every coupling taken to vss
cin in vss 7.03f

* complement inverter
xcompp comp in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=0.58 ps=6.36
xcompn comp in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* wiring of the fine stage's comp net
ccomp comp vss 6.44f

* true ramp
xpre ramp in vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
xin ramp in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The stage's tailt and sensec sit high while in is low and are pulled low once
* it is high. A weak nfet from comp (0.42/1, a small load on comp) gives each
* copied drain that level, so neither floats.
xsteer steer in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wiring of rampt and of tailt, the steered tail's drain
cramp ramp vss 1.91f
csteer steer vss 2.5f
xfsteer steer vdd comp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* helper on the complement sense node
xhelp sense in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wiring of sensec
csense sense vss 2.81f
xfsense sense vdd comp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends seg_input_load
