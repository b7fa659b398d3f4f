* seg: delay segment, starved fine stage then the coarse NAND line

.include seg_fine.sp
.include seg_coarse.sp

.subckt seg in out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ f0 f1 f2 f3 f4 f5 ibias vdd vss

* The fine stage comes first and the return NAND of cell 0 drives the output.
* Separate input and output inverters cost about 100 ps at ss, which the 280 ps
* minimum-delay limit cannot carry.
xfine in fwd0 f0 f1 f2 f3 f4 f5 ibias vdd vss seg_fine

* coarse line, tap 0 nearest the output
xc0 fwd0 fwd1 ret1 out sel0 th1 thb1 th0 thb0 vdd vss seg_coarse_out
xc1 fwd1 fwd2 ret2 ret1 sel1 th2 thb2 th1 thb1 vdd vss seg_coarse_feed
xc2 fwd2 fwd3 ret3 ret2 sel2 th3 thb3 th2 thb2 vdd vss seg_coarse
xc3 fwd3 fwd4 ret4 ret3 sel3 th4 thb4 th3 thb3 vdd vss seg_coarse
xc4 fwd4 fwd5 ret5 ret4 sel4 th5 thb5 th4 thb4 vdd vss seg_coarse
xc5 fwd5 fwd6 ret6 ret5 sel5 th6 thb6 th5 thb5 vdd vss seg_coarse
xc6 fwd6 fwd7 ret7 ret6 sel6 th7 thb7 th6 thb6 vdd vss seg_coarse
xc7 fwd7 fwd8 ret8 ret7 sel7 th8 thb8 th7 thb7 vdd vss seg_coarse
xc8 fwd8 fwd9 ret9 ret8 sel8 th9 thb9 th8 thb8 vdd vss seg_coarse
xc9 fwd9 fwd10 vdd ret9 sel9 vss vdd th9 thb9 vdd vss seg_coarse

.ends seg
