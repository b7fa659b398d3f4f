* cell of kit devices and wiring capacitors only
.subckt clean in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5
+ l=0.15
xres out mid vss sky130_fd_pr__res_high_po w=0.35 l=1.08
cwire out vss 2f $ wiring
.ends clean
