Zamlo closed-loop gain at 1 kHz
* ---------------------------------------------------------------------------
* closedloop.sp   small-signal gain and bandwidth of the channel
* ---------------------------------------------------------------------------
.include benches/closedloop_run.spice
.end
