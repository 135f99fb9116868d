Zamlo follower headroom and gain at the rated load
* ---------------------------------------------------------------------------
* follower.sp   follower transfer from o2 to out
* ---------------------------------------------------------------------------
* A source stands in for the second stage so that o2 can be swept past vdd.
* out carries the rated load and the divider (5 kOhm to vcm in all). The
* figures are printed only while the reference current lies in its band
* of 10 uA to 40 uA, so a dead bias prints none.

vcm vcm 0 dc {vcm}
vdd vdd 0 dc {vdd}
vo2 o2  0 dc 1.5

xb vdd 0 vbp vbn 0 bias
xf vdd 0 o2 vbn out 0 follower
xd out fb vcm 0 divider
rl out vcm 10k
cl out vcm 5p

.control
dc vo2 0.3 4.0 1m
let gain = deriv(v(out))
let top = v(vcm)[0] + 0.5

* top of a 1 Vpp swing, idle and o2 at the supply
meas dc top_o2 find v(o2) when v(out)=top
meas dc top_gain find gain when v(out)=top
meas dc idle_o2 find v(o2) when v(out)=v(vcm)
meas dc idle_gain find gain when v(out)=v(vcm)
meas dc ceiling_out find v(out) when v(o2)=v(vdd)
meas dc v_rbias find v(xb.nr) at=1.5

let i_ref_ua = 1e6*v_rbias/4.98e3
echo "i_ref_ua = $&i_ref_ua"
if i_ref_ua > 10
  if i_ref_ua < 40
    let vgs_top_v = top_o2 - top
    let room_top_v = v(vdd)[0] - top_o2
    echo "o2_top_v = $&top_o2"
    echo "vgs_top_v = $&vgs_top_v"
    echo "room_top_v = $&room_top_v"
    echo "gain_top = $&top_gain"
    echo "o2_idle_v = $&idle_o2"
    echo "gain_idle = $&idle_gain"
    echo "out_ceiling_v = $&ceiling_out"
  end
end
.endc
.end
