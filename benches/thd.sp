Zamlo distortion, 1 Vpp output at 100 kHz
* ---------------------------------------------------------------------------
* thd.sp   harmonic distortion into the rated load
* ---------------------------------------------------------------------------
.include benches/thd_run.spice
.end
