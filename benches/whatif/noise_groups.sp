Zamlo noise contributions by device
* ---------------------------------------------------------------------------
* noise_groups.sp   per-device noise at 1 kHz, for scripts/noise_groups.py
* ---------------------------------------------------------------------------
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 ac 1
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

* The last argument of noise adds every device's output noise to the plot.
.control
noise v(out) vsrc dec 1 1k 1k 1
print all > noise_groups.txt
let vn_1k_nv = mean(inoise_spectrum)*1e9
echo "vn_1k_nv = $&vn_1k_nv"
.endc
.end
