Zamlo chopped-mode transient noise cross-check
* ---------------------------------------------------------------------------
* chop_transient.sp   seeded inside noise, chopped at the input, at tt
* ---------------------------------------------------------------------------
.include benches/fixture.spice

* anoise (node noise), which plays the record from piece * noise_piece on,
* and the record's step and a piece's stop time, written by
* scripts/chop_noise_check.py; signoff sim --at piece=0,1,... runs the pieces
.param piece = 0
.include build/chop-noise/inside_noise.spice

.param fch   = 200k
.param delay = {0.25/fch}
.param edge  = 2n

vdd  vdd 0 dc {vdd}
vpd  pd 0 dc 0
vclk clk 0 pulse(0 {vdd} {delay} {edge} {edge} {0.5/fch - edge} {1/fch})
xdut vdd 0 inp out vcm pd clk zamlo_chop

* The source takes the chopping sign, +1 while clk is low and -1 while it
* is high, so that CH1 swaps it back and it sits after CH1 as the pair's
* own noise does.
bsrc src vcm v = v(noise) * (1 - 2 * v(clk) / {vdd})

.options method=gear reltol=1e-4
.tran {noise_step} {noise_stop} 0 {noise_step}
.control
save v(out) v(clk)
run
set filetype=binary
write chop_transient.raw v(out) v(clk)
let record_ms = time[length(time) - 1] * 1e3
echo "record_ms = $&record_ms"
.endc
.end
