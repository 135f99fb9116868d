Zamlo input-referred noise spectrum for the datasheet
* ---------------------------------------------------------------------------
* noise.sp   input-referred noise density, 1 Hz to 10 MHz
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.control
noise v(out) vsrc dec 20 1 10meg
setplot noise1

* 20 points a decade from 1 Hz place 1 kHz and 100 kHz at points 60 and 100
let vn_1k_nv = inoise_spectrum[60]*1e9
let vn_100k_nv = inoise_spectrum[100]*1e9
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
set filetype=binary
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
