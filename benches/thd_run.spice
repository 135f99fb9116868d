* ---------------------------------------------------------------------------
* thd_run.spice   distortion transient shared by two decks
* ---------------------------------------------------------------------------
* 2,000 steps a period and reltol 1e-4 keep the numerical floor well
* below the -70 dBc stretch target. The post script takes the last five
* whole periods.
.include netlist/opamp.spice
.include netlist/zamlo.spice
.include benches/fixture.spice

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0 sin(0 50m 100k)
vpd  pd 0 dc 0
xdut vdd 0 inp out vcm pd zamlo

.options method=gear reltol=1e-4
.control
save v(out) v(vcm)
tran 5n 70u 0 5n
set filetype=binary
write thd.raw v(out) v(vcm)
.endc
