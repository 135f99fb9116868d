Zamlo chopped-mode noise spectrum for the datasheet
* ---------------------------------------------------------------------------
* chop_noise.sp   per-device noise, clock held, 1 Hz to 100 kHz
* ---------------------------------------------------------------------------
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
vclk clk 0 dc 0
xdut vdd 0 inp out vcm pd clk zamlo_chop

* five points a decade; points 5, 10, 15, 20 and 25 are the fit's
.control
let index = 0
while index <= 25
  let freq = 10^(index/5)
  noise v(out) vsrc dec 1 $&freq $&freq 1
  print all > noise_{$&index}.txt
  let index = index + 1
end
let points = index
echo "points = $&points"
.endc
.end
