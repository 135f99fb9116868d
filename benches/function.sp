Zamlo whole channel from a supply ramp, 10 kHz sine
* ---------------------------------------------------------------------------
* function.sp   gain of the channel on transistors from power-up
* ---------------------------------------------------------------------------
* The supply ramps from 0 V in 10 us with every node at 0 V, so the bias
* must start by itself. The sine starts at 30 us and the post script takes
* the gain from the fundamentals over the last four periods.
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src vcm dc 0 sin(0 20m 10k 30u)
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.options method=gear reltol=1e-4
.control
save v(out) v(inp) v(vcm)
tran 20n 530u 0 50n uic
set filetype=binary
write function.raw v(out) v(inp) v(vcm)
.endc
.end
