Zamlo chopped mode: gain at 10 kHz
* ---------------------------------------------------------------------------
* chop_gain.sp   closed-loop gain with the clock running at fch
* ---------------------------------------------------------------------------
* clk starts at 2 us from the unchopped operating point, and a 20 mV sine
* at 10 kHz rides on vcm from the start. The post script takes the gain of
* the fundamentals over the last two periods, which span whole clock
* periods at 100 kHz to 250 kHz, so the ripple falls out of the fit.
.include benches/fixture.spice

.param period = {1/fch}
.param edge   = 2n

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 sin(0 20m 10k 0)
vpd  pd 0 dc 0
vclk clk 0 pulse(0 {vdd} 2u {edge} {edge} {period/2 - edge} {period})
xdut vdd 0 inp out vcm pd clk zamlo_chop

.options method=gear reltol=1e-4
.tran 2n 222u 0 10n
.control
save v(out) v(inp) v(vcm)
run
set filetype=binary
write chop_gain.raw v(out) v(inp) v(vcm)
.endc
.end
