Zamlo test case: return ratio of a known pole pair for the loop post
* ---------------------------------------------------------------------------
* loop_pole_pair.sp
* T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 at 10 kHz, p2 at 10 MHz
* ---------------------------------------------------------------------------

V1 a 0 DC 0 AC 1
R1 a 0 1k

.control
set num_threads=1
ac dec 40 100 1g
let s = j(2*pi*frequency)
let t = 1000/((1 + s/(2*pi*10k))*(1 + s/(2*pi*10meg)))
set filetype=binary
write loop_pole_pair.raw t
.endc

.end
