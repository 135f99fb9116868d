* ---------------------------------------------------------------------------
* core_chop.spice   chopped first stage and second stage
* ---------------------------------------------------------------------------
* Hand-written. The leaf cells come from xschem.

.subckt core_chop vdd vss inp inn vbp o2 pd p1 p2
xk1 vss inp inn ga gb p1 p2 chop1
x1  vdd vss ga gb vbp x y g stage1_chop
xk2 vss x y g o1 p1 p2 chop2
x2  vdd vss o1 vbp o2 pd stage2_chop
.ends core_chop
