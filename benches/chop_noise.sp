Zamlo chopped-mode noise estimate
* ---------------------------------------------------------------------------
* chop_noise.sp   per-device noise with the clock held
* ---------------------------------------------------------------------------
.include benches/fixture.spice

* fch sets no device here: scripts/post_chop_noise.py reads it from chop_fch.txt
.param fch = 200k
.csparam fch = {fch}

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
vclk clk 0 dc 0
xdut vdd 0 inp out vcm pd clk zamlo_chop

* One noise run a frequency, each with every device's contribution, so that
* the per-device print stays one value a line.
.control
foreach freq 10 100 1k 10k 100k
  noise v(out) vsrc dec 1 $freq $freq 1
  print all > noise_{$freq}.txt
end
echo "fch = $&fch" > chop_fch.txt
.endc
.end
