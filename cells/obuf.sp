* obuf: strobe buffer to the sixteen DQ samplers

.subckt obuf in out vdd vss

* first stage, device for device the same as rep
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2 n2 mid vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmp2 n2 mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* taper, about fanout 3 a stage into 16 samplers and 200 fF of route
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96
* The pfet is wide for its stage, so the output falls earlier and takes back
* the slave segment's remaining fall delay (about 1% of duty at 800 MHz).
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 nf=3 ad=3.19 as=3.19 pd=23.16 ps=23.16
* wire across the wide output stage
cw3 n3 vss 3f
xmn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9

.ends obuf
