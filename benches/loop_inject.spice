* ---------------------------------------------------------------------------
* loop_inject.spice   double injection between fb and inn, shared by loop decks
* ---------------------------------------------------------------------------
* The loop is broken at the pair's gate. One run injects a voltage in
* series, the other a current into the joint, and the two are combined
* into the return ratio (Middlebrook's double injection), which keeps the
* loading of the divider on the pair's gate.
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0
vpd  pd 0 dc 0
xdut vdd 0 inp inn fb out vcm pd zamlo_loop

* injection: vz in series, iz into the joint, vy reads the return current
vy joint fb dc 0
vz inn joint dc 0 ac 1
iz 0 joint dc 0 ac 0

.control
ac dec 40 100 1g
alter vz acmag=0
alter iz acmag=1
ac dec 40 100 1g
let tv = -ac1.v(fb)/ac1.v(inn)
let ti = ac2.i(vy)/(-ac2.i(vz))
let t = (tv*ti - 1)/(tv + ti + 2)
set filetype=binary
write loop.raw t
.endc
