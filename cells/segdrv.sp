* segdrv: copy of a segment's output stage, cell 0 of the coarse line turned around at tap 0

* Segment 1, the slave and the detector's reference replica each take their edge
* from one of these, so every segment input sees the edge that a segment output
* gives, with the same load. The complement inverter of the fine stage follows
* the driving edge's slope, so a receiver edge there skewed the slave's fall.
.subckt segdrv in out vdd vss

* forward NAND, blocked as in a cell past the tap, kept for the input load
xfn1 fout in fmid vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xfn2 fmid vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
xfp1 fout in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=0.58 ps=4.66
xfp2 fout vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* turn-around NAND, enabled
xtn1 turn in tmid vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 nf=2 ad=0.4785 as=0.957 pd=0.58 ps=4.46
xtn2 tmid vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xtp1 turn in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xtp2 turn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* return NAND, rin held high
xrn1 out turn rmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xrn2 rmid vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=0.58 ps=10.16
xrp1 out turn vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=0.58 ps=10.16
xrp2 out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* wiring, from the drawn segment's merged extraction
* Each value is the whole extracted capacitance of the matching net of cell 0,
* every coupling taken to vss.
cfout fout vss 4.11f
crout out vss 3.15f
cturn turn vss 3.85f
* ret1 is held high by cell 1 at tap 0, so its 4.61 fF hangs on the supply
cret1 vdd vss 4.61f

.ends segdrv
