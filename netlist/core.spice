* ---------------------------------------------------------------------------
* core.spice   drawn core: input stage and second stage
* ---------------------------------------------------------------------------
* Hand-written. The leaf cells stage1 and stage2 come from xschem.

.subckt core vdd vss inp inn vbp o2 pd
x1 vdd vss inp inn vbp o1 stage1
x2 vdd vss o1 vbp o2 pd stage2

* No wire load here: the core is drawn, and its extraction gives o1's.
.ends core
