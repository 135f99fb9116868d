* ---------------------------------------------------------------------------
* zamlo.spice   channel with its divider, loop open and closed
* ---------------------------------------------------------------------------
* Hand-written. zamlo_loop leaves the loop open between fb and inn, so the
* loop bench and every closed-loop bench share one description of the wiring.

.subckt zamlo_loop vdd vss inp inn fb out ref pd
xo vdd vss inp inn out pd opamp
xd out fb ref vss divider

* wire loads between the blocks, estimated
* Every block is drawn, but the wiring between them is not, so no
* extraction gives these loads and they stay here.
* fb runs from the divider tap back to the pair gate, about 80 um
xcfb fb vss cparasitic C=15f
* the inp pin route to the pair gate, about 80 um
xcinp inp vss cparasitic C=15f
.ends zamlo_loop

.subckt zamlo vdd vss inp out ref pd
xl vdd vss inp fb fb out ref pd zamlo_loop
.ends zamlo
