* cell with kit devices, wiring capacitors and one of each ideal element
.subckt mixed in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss
+ sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xres out mid vss sky130_fd_pr__res_high_po w=0.35 l=1.08
cwire out vss 2f
* rcomment a vss 1meg is a comment, not a device
Rtie mid vss 1meg
vbias bias vss 0.6
ileak mid vss 1n
ebuf a vss in vss 1
gmirror vdd b in vss 1m
fcopy c vss vbias 1
hsense d vss vbias 1k
bgain e vss v=2*v(in)
sw1 f vss in vss sideal
lwire g h 1n
aclk [in] [out] dbuf
dclamp out vss dmodel
.model sideal sw vt=0.9
.ends mixed
