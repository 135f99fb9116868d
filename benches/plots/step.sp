Zamlo small step response for the datasheet
* ---------------------------------------------------------------------------
* step.sp   200 mV output step into the rated load, whole record
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 pulse(0 20m 5u 10n 10n 20u 40u)
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.options method=gear reltol=1e-4
.control
save v(out) v(inp) v(vcm)
tran 2n 15u
meas tran v_before find v(out) at=4.9u
meas tran v_peak max v(out) from=5u to=15u
meas tran v_final find v(out) at=15u
let overshoot_pct = 100*(v_peak - v_final)/(v_final - v_before)
echo "overshoot_pct = $&overshoot_pct"
set filetype=binary
write step.raw v(out) v(inp) v(vcm)
.endc
.end
