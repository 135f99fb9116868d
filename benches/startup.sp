Zamlo bias start-up from a 10 us supply ramp
* ---------------------------------------------------------------------------
* startup.sp   start time of the reference current
* ---------------------------------------------------------------------------
.include benches/startup_run.spice
.end
