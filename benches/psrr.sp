Zamlo supply rejection, input-referred
* ---------------------------------------------------------------------------
* psrr.sp   supply to output over the signal gain, 100 Hz to 10 MHz
* ---------------------------------------------------------------------------
* The first run drives the input and the second the supply, each with the
* other source held. The rejection is the closed-loop gain over the gain
* from vdd to out, so it refers the supply's share of out to the input.
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd} ac 0
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.control
ac dec 20 100 10meg
alter vsrc acmag=0
alter vdd acmag=1
ac dec 20 100 10meg
let psrr = db(ac1.v(out)/ac1.v(inp)) - db(ac2.v(out)/ac2.v(vdd))
meas ac psrr_1k_db find psrr at=1k
meas ac psrr_100k_db find psrr at=100k
meas ac psrr_1m_db find psrr at=1meg
set filetype=binary
write psrr.raw psrr
.endc
.end
