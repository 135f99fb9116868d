* ---------------------------------------------------------------------------
* opamp.spice   bias, core and output follower
* ---------------------------------------------------------------------------
* Hand-written.

.subckt opamp vdd vss inp inn out pd
xb vdd vss vbp vbn pd bias
xc vdd vss inp inn vbp o2 pd core
xf vdd vss o2 vbn out pd follower

* wire loads between the blocks, estimated
* Every block is drawn, but the wiring between them is not, so no
* extraction gives these loads and they stay here.
* vbp feeds the tail and the M6 load across the core, about 150 um
xcvbp vbp vss cparasitic C=30f
* vbn crosses from the bias to the follower sink, about 100 um
xcvbn vbn vss cparasitic C=20f
* o2 leaves the core for the follower gate, about 50 um
xco2 o2 vss cparasitic C=15f
* out reaches the divider and the output pin, about 150 um of wide metal
xcout out vss cparasitic C=40f
.ends opamp
