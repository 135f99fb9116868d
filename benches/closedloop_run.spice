* ---------------------------------------------------------------------------
* closedloop_run.spice   closed-loop sweep shared by two decks
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.control
ac dec 20 100 100meg
let gain = db(v(out)/v(inp))
meas ac gain_1k_db find gain at=1k
let gain_lf = gain[0]
let edge = gain_lf - 3
meas ac bw_3db_hz when gain=edge fall=1
.endc
