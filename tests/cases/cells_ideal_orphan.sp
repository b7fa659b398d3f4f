* a continuation line with no device before it
+ w=1 l=0.15
.subckt orphan in out vdd vss
.ends orphan
