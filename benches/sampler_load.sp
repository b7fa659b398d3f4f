* Strobe load models: one DQ sampler's clock inputs and the strobe route

* StrongARM sampler, nmos input pair, clk high evaluates
* The data inputs are tied apart (inp high, inn low) so that every cycle resolves the same way,
* which draws the full precharge and latch current a real sampler draws on a large input.
* count stands for that many identical samplers on one node, as kit-device multiplicity
* (m with mult, so each copy draws its own mismatch).
.subckt sampler_clk_load clk vdd vss count=1

* tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={count} mult={count}
xinp dip vdd tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={count} mult={count}
xinn din vss tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={count} mult={count}

* cross-coupled latch
xlnp outn outp dip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={count} mult={count}
xlnn outp outn din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={count} mult={count}
xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={count} mult={count}
xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={count} mult={count}

* precharge
xpreoutn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={count} mult={count}
xpreoutp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={count} mult={count}
xpredip dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={count} mult={count}
xpredin din clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={count} mult={count}

* SR latch inputs and local wire
coutn outn vss {2f*count}
coutp outp vss {2f*count}

.ends sampler_clk_load

* strobe route, two pi sections of 100 fF
* About 1.2 mm of met3 at 0.8 um width: 200 fF and 70 ohm in all.
* Eight samplers hang on near and eight on far.
.subckt sampler_route in near far vss
c0 in vss 50f
r1 in near 35
c1 near vss 100f
r2 near far 35
c2 far vss 50f
.ends sampler_route
