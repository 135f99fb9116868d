Zamlo chopped mode: offset, ripple, mode change and power-down
* ---------------------------------------------------------------------------
* chop.sp   chopped offset, ripple, mode change and pd current
* ---------------------------------------------------------------------------
* The input sits at vcm. clk is held low (the unchopped mode, p1 on) for
* 10 us and one period, runs at fch for a settling part of at least 10 us
* and a measured part of at least 20 us, stops low for 20 us, and runs
* again from the rise of pd to the record's end. Every part is a whole number of clock periods,
* and clk is gated only while it is low. The post script reads the mean and
* the peak-to-peak of out over the measured periods, the mode change from a
* running mean over one period, and the supply current with pd high.
.include benches/fixture.spice

.param period   = {1/fch}
.param t_on     = {10u + period}
.param n_settle = {ceil(10u*fch)}
.param n_chop   = {n_settle + max(4, ceil(20u*fch))}
.param t_off    = {t_on + n_chop*period}
.param t_pd     = {t_off + ceil(20u*fch)*period}
.param t_end    = {t_pd + ceil(20u*fch)*period + 4*period}
.param edge     = 2n

vdd  vdd 0 dc {vdd}
vsrc src vcm dc 0
vpd  pd 0 pwl(0 0 {t_pd} 0 {t_pd + 10n} {vdd})
xdut vdd 0 inp out vcm pd clk zamlo_chop

* free-running clock, gated a quarter period before each start and stop
vrun run 0 pulse(0 {vdd} {t_on} {edge} {edge} {period/2 - edge} {period})
vwin win 0 pwl(0 0 {t_on - period/4} 0 {t_on - period/4 + 1n} 1
+              {t_off - period/4} 1 {t_off - period/4 + 1n} 0
+              {t_pd - period/4} 0 {t_pd - period/4 + 1n} 1)
bclk clk 0 v = v(run) * v(win)

* the timeline, for the post script
vfch   t_fch    0 {fch}
vton   t_on     0 {t_on}
vtoff  t_off    0 {t_off}
vtpd   t_pd     0 {t_pd}
vnset  n_settle 0 {n_settle}

.options method=gear reltol=1e-4
.tran 2n {t_end} 0 10n
.control
save v(out) v(vcm) v(clk) i(vdd) v(t_fch) v(t_on) v(t_off) v(t_pd) v(n_settle)
run
set filetype=binary
write chop.raw v(out) v(vcm) v(clk) i(vdd) v(t_fch) v(t_on) v(t_off) v(t_pd) v(n_settle)
.endc
.end
