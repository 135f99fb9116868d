Zamlo test case: clean 100 kHz sine for the THD post
* ---------------------------------------------------------------------------
* thd_clean.sp
* Clean 100 kHz sine about vcm
* ---------------------------------------------------------------------------

Vcm  vcm 0   DC 0.9
Vsig out vcm SIN(0 0.5 100k)

.control
set num_threads=1
tran 25n 60u 0 25n
set filetype=binary
write thd_clean.raw v(out) v(vcm)
.endc

.end
