* ---------------------------------------------------------------------------
* core.spice   drawn core: input stage and second stage
* ---------------------------------------------------------------------------
* Hand-written. The leaf cells stage1 and stage2 come from xschem.

.subckt core vdd vss inp inn vbp o2
x1 vdd vss inp inn vbp o1 stage1
x2 vdd vss o1 vbp o2 stage2

* wire load, estimated
* o1 runs from the mirror to the M7 gate and the Rz end, about 60 um
xco1 o1 vss cparasitic C=15f
.ends core
