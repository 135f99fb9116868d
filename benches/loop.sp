Zamlo loop gain, double injection between fb and inn
* ---------------------------------------------------------------------------
* loop.sp   loop gain and phase margin at a feedback factor of 0.1
* ---------------------------------------------------------------------------
.include benches/loop_inject.spice
.end
