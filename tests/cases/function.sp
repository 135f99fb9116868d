Zamlo test case: 10 kHz gain of exactly 10 for the function post
* ---------------------------------------------------------------------------
* function.sp
* 10 kHz input and a tenfold output about vcm
* ---------------------------------------------------------------------------

Vcm vcm 0   DC 0.9
Vin inp vcm SIN(0 50m 10k)
E1  out vcm inp vcm 10

.control
set num_threads=1
tran 0.5u 500u 0 0.5u
set filetype=binary
write function.raw v(out) v(inp) v(vcm)
.endc

.end
