Zamlo test case: RC low-pass for the raw reader
* ---------------------------------------------------------------------------
* rc.sp
* RC low-pass in op, tran and ac
* ---------------------------------------------------------------------------

V1 in  0   DC 0 AC 1 SIN(0 1 100k)
R1 in  out 1k
C1 out 0   1n

.control
set num_threads=1
op
tran 50n 20u 0 50n
ac dec 20 100 100Meg

setplot tran1
set filetype=binary
write rc_tran_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out) i(v1)

setplot ac1
set filetype=binary
write rc_ac_binary.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)

set filetype=binary
write rc_multi.raw op1.allv tran1.allv ac1.allv
.endc

.end
