Zamlo chopping clock generator, running, stopped and powered down
* ---------------------------------------------------------------------------
* clockgen.sp   phases of clockgen with a running and a stopped clock
* ---------------------------------------------------------------------------
.param fch   = 200k
.param cwire = 40f
.param per   = {1/fch}
.param edge  = 3n

vdd  vdd 0 dc {vdd}
vsw  sw 0 dc {vcm}
xdut vdd 0 clk pd p1 p2 clockgen

* clk and pd
* clk runs, is held low from 8 periods, held high from 10.25 to 12.25
* periods, and runs again. The running wave is switched only while it is
* low, and the held level has edges of its own, so clk never steps. pd
* rises at 13.25 periods with clk running.
vpd  pd 0 pwl(0 0 {13.25*per} 0 {13.25*per + edge} {vdd})
vrun run 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2 - edge} {per})
ven  enable 0 pwl(0 1 {8.25*per} 1 {8.25*per + edge} 0 {12.3*per} 0 {12.3*per + edge} 1)
vhi  high 0 pwl(0 0 {10.25*per} 0 {10.25*per + edge} {vdd} {12.25*per} {vdd}
+               {12.25*per + edge} 0)
bclk clk 0 v = v(run) * v(enable) + v(high)

* phase loads
* Each phase drives two CH1 gates (11 um / 0.45 um, four fingers) and two
* CH2 gates (2 um / 0.45 um) with their channels at vcm, about 40 fF, and
* cwire of wiring.
xl1a sw p1 sw 0 sg13_hv_nmos w=11u l=0.45u ng=4
xl1b sw p1 sw 0 sg13_hv_nmos w=11u l=0.45u ng=4
xl1c sw p1 sw 0 sg13_hv_nmos w=2u l=0.45u ng=1
xl1d sw p1 sw 0 sg13_hv_nmos w=2u l=0.45u ng=1
cw1  p1 0 {cwire}
xl2a sw p2 sw 0 sg13_hv_nmos w=11u l=0.45u ng=4
xl2b sw p2 sw 0 sg13_hv_nmos w=11u l=0.45u ng=4
xl2c sw p2 sw 0 sg13_hv_nmos w=2u l=0.45u ng=1
xl2d sw p2 sw 0 sg13_hv_nmos w=2u l=0.45u ng=1
cw2  p2 0 {cwire}

.options method=gear reltol=1e-4

* The step is left to ngspice's error control, at most 10 ns. A 2 ns limit
* stopped with 'timestep too small' at the first edge of the switched-off
* running wave, and 1 ns read the same figures within 0.05 ns.
.tran 10n {24.1*per}
.control
save v(clk) v(pd) v(p1) v(p2) v(vdd) i(vdd)
run
set filetype=binary
write clockgen.raw v(clk) v(pd) v(p1) v(p2) v(vdd) i(vdd)
.endc
.end
