Zamlo input-referred noise
* ---------------------------------------------------------------------------
* noise.sp   input-referred noise density at 1 kHz and 100 kHz
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.control
noise v(out) vsrc dec 1 1k 100k
setplot noise1
let vn_1k_nv = inoise_spectrum[0]*1e9
let vn_100k_nv = inoise_spectrum[2]*1e9
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
