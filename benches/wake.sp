Zamlo power-down, entry and wake-up
* ---------------------------------------------------------------------------
* wake.sp   supply current in power-down and the wake-up time
* ---------------------------------------------------------------------------
* One record holds three wake-ups, each from a state that a chip can leave
* the channel in. The supply ramps with pd held high, and pd falls at 20 us.
* pd rises at 45 us, and from 70 us the bench forces o1 to vdd, as
* leakage could after a long power-down, and lets go 1 us before pd
* falls at 75 us. The same follows with o1 forced to vss (rises at 100 us,
* falls at 125 us). The post script takes the supply current over 65 us
* to 70 us, 20 us after pd rose, and each wake-up to the end of its window.
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

.param edge = 10n
vdd  vdd 0 pwl(0 0 10u {vdd})
vsrc src vcm dc 0
vpd  pd 0 pwl(0 0 10u {vdd} 20u {vdd} {20u + edge} 0
+             45u 0 {45u + edge} {vdd} 75u {vdd} {75u + edge} 0
+             100u 0 {100u + edge} {vdd} 125u {vdd} {125u + edge} 0)
xdut vdd 0 inp out vcm pd zamlo

* o1 forced to a rail in power-down, through 10 Ohm that the bench turns on
* and off with 10 ns edges (an ideal switch stalls the time step)
vfh  hold_high 0 pwl(0 0 70u 0 {70u + edge} 1 74u 1 {74u + edge} 0)
vfl  hold_low 0 pwl(0 0 120u 0 {120u + edge} 1 124u 1 {124u + edge} 0)
bfh  xdut.xl.xo.xc.o1 0 i = v(hold_high) * (v(xdut.xl.xo.xc.o1) - v(vdd)) / 10
bfl  xdut.xl.xo.xc.o1 0 i = v(hold_low) * v(xdut.xl.xo.xc.o1) / 10

.options method=gear reltol=1e-4
.control
save v(out) v(pd) v(vdd) i(vdd) v(xdut.xl.xo.xb.nr) v(xdut.xl.xo.xc.o1) v(xdut.xl.xo.o2) v(xdut.xl.xo.xf.en) v(xdut.xl.xo.xf.vbf)
tran 10n 150u uic
set filetype=binary
write wake.raw v(out) v(pd) v(vdd) i(vdd) v(xdut.xl.xo.xb.nr) v(xdut.xl.xo.xc.o1) v(xdut.xl.xo.o2) v(xdut.xl.xo.xf.en) v(xdut.xl.xo.xf.vbf)
.endc
.end
