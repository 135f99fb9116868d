Zamlo small step response
* ---------------------------------------------------------------------------
* step.sp   overshoot of a 200 mV output step into the rated load
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
* 1 ns edges excite any ringing of the loop up to a few hundred MHz; a
* 10 ns edge hid a 70 MHz ring with 37% overshoot. The 0.5 ns ceiling on
* the step keeps about 30 points in each period of such a ring.
vsrc src vcm dc 0 pulse(0 20m 1u 1n 1n 20u 40u)
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.options method=gear reltol=1e-4
.control
tran 0.5n 3u 0 0.5n
meas tran v_before find v(out) at=0.95u
meas tran v_peak max v(out) from=1u to=3u
meas tran v_final find v(out) at=3u
let overshoot_pct = 100*(v_peak - v_final)/(v_final - v_before)
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
