* ---------------------------------------------------------------------------
* chop.spice   the channel with a chopped first stage
* ---------------------------------------------------------------------------
* Hand-written. scripts/flat_netlist.py flattens it into zamlo_chop_loop,
* zamlo_chop (fb joined to inn) and zamlo_loop, the last with clk held at
* vss, which is the unchopped mode under the name that the specification's
* benches instantiate.

.subckt zamlo_chop_loop vdd vss inp inn fb out ref pd clk
xb vdd vss vbp vbn pd bias
xc vdd vss inp inn vbp o2 pd p1 p2 core_chop
xf vdd vss o2 vbn out pd follower
xd out fb ref vss divider
xk vdd vss clk pd p1 p2 clockgen

* wire loads between the blocks, as measured on the drawn macro
xcvbp vbp vss cparasitic C=24f
xcvbn vbn vss cparasitic C=15.5f
xco2  o2  vss cparasitic C=6.1f
xcout out vss cparasitic C=11.8f
xcinp inp vss cparasitic C=7.7f
xcinn inn vss cparasitic C=7.8f
.ends zamlo_chop_loop
