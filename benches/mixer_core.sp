mixer core, share of each transconductor's current steered by a static lo

.param gate_bias=0.87
.param lo_bias=1.27
.param lo_swing=0.3

vsupply vdd 0 {vdd}

xdut g_p g_n s_p s_n lo_p lo_n out_p out_n 0 mixer_core

* degeneration and sinks of the mixer
xdegen s_p s_n 0 sky130_fd_pr__res_high_po w=2.85 l=12.4
xsink_p s_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=7.7
xsink_n s_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=7.7

* one transconductor on, at about its 150 uA at typical, the other cut off
vg_p g_p 0 {gate_bias}
vg_n g_n 0 0

* lo held at the bias plus and minus the swing
vlo_p lo_p 0 {lo_bias + lo_swing}
vlo_n lo_n 0 {lo_bias - lo_swing}

* outputs near their dc level under the loads
vout_p out_p 0 {vdd - 0.27}
vout_n out_n 0 {vdd - 0.27}

.control
* A case whose transconductor carries under 50 uA counts as not steered, so
* that a dead transconductor fails as well.
op
let gate = v(g_p)
let high = v(lo_p)
let low = v(lo_n)
set gate = $&gate
set high = $&high
set low = $&low

* lo_p high: p belongs on out_p, n on out_n
let total = -i(vout_p) - i(vout_n)
let share = 100 * -i(vout_p) / total * (total gt 50u)
let current = 1e6 * total
set share_pp = $&share
set gm_p_ua = $&current

alter vg_p dc = 0
alter vg_n dc = $gate
op
let total = -i(vout_p) - i(vout_n)
let share = 100 * -i(vout_n) / total * (total gt 50u)
let current = 1e6 * total
set share_np = $&share
set gm_n_ua = $&current

* lo_n high: n belongs on out_p, p on out_n
alter vlo_p dc = $low
alter vlo_n dc = $high
op
let total = -i(vout_p) - i(vout_n)
let share = 100 * -i(vout_p) / total * (total gt 50u)
set share_nn = $&share

alter vg_p dc = $gate
alter vg_n dc = 0
op
let total = -i(vout_p) - i(vout_n)
let share_pn = 100 * -i(vout_n) / total * (total gt 50u)

let share_pp = $share_pp
let share_np = $share_np
let share_nn = $share_nn
let gm_p_ua = $gm_p_ua
let gm_n_ua = $gm_n_ua
print gm_p_ua gm_n_ua share_pp share_pn share_np share_nn
let steering_pct = share_pp
foreach share share_pn share_np share_nn
  if $share lt steering_pct
    let steering_pct = $share
  end
end
print steering_pct
.endc
.end
