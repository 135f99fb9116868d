Zamlo supply power at idle
* ---------------------------------------------------------------------------
* power.sp   supply current averaged over an idle transient
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.options method=gear
.control
tran 10n 5u
meas tran i_supply avg i(vdd) from=2u to=5u
meas tran v_supply avg v(vdd) from=2u to=5u
let power_mw = -1e3*v_supply*i_supply
echo "power_mw = $&power_mw"
.endc
.end
