Zamlo closed-loop response for the datasheet
* ---------------------------------------------------------------------------
* closedloop.sp   gain and phase of out over inp, 10 Hz to 100 MHz
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.control
ac dec 50 10 100meg
let gain = db(v(out)/v(inp))
meas ac gain_1k_db find gain at=1k
let edge = gain[0] - 3
meas ac bw_3db_hz when gain=edge fall=1
set filetype=binary
write closedloop.raw v(out) v(inp)
.endc
.end
