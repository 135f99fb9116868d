Zamlo test case: open loop of two poles and a zero for the model fit
* ---------------------------------------------------------------------------
* model_open_loop.sp
* A = gm1 r1 gm2 r2 (1 + s/wz) / ((1 + s/p1)(1 + s/p2))
* a0 = 4e4, p1 = 1 kHz, p2 = 40 MHz, fz = 80 MHz
* ---------------------------------------------------------------------------
* The zero comes from a current copy of cf dv1/dt added to gm2 v1, so
* fz = gm2 / (2 pi cf).

.param pi = 3.141592653589793

vin  in 0 dc 0 ac 1
g1   0 n1 in 0 1m
r1   n1 0 40meg
c1   n1 0 {1/(2*pi*1k*40meg)}

g2   0 n2 n1 0 1m
e1   copy 0 n1 0 1
cf   copy sense {1m/(2*pi*80meg)}
vsense sense 0 dc 0
f1   0 n2 vsense 1
r2   n2 0 1k
c2   n2 0 {1/(2*pi*40meg*1k)}

.control
set num_threads=1
ac dec 40 1 1g
set filetype=binary
write model_open_loop.raw v(n2) v(in)
.endc

.end
