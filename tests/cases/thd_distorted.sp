Zamlo test case: 100 kHz sine with known harmonics for the THD post
* ---------------------------------------------------------------------------
* thd_distorted.sp
* 100 kHz sine with 2nd and 3rd harmonics
* ---------------------------------------------------------------------------

* Series sources add 0.5 mV at 200 kHz and 0.25 mV at 300 kHz to a 0.5 V
* fundamental, which is -59.031 dBc of THD.
Vcm  vcm 0   DC 0.9
Vsig a   vcm SIN(0 0.5   100k)
Vh2  b   a   SIN(0 0.5m  200k)
Vh3  out b   SIN(0 0.25m 300k)

.control
set num_threads=1
tran 25n 60u 0 25n
set filetype=binary
write thd_distorted.raw v(out) v(vcm)
.endc

.end
