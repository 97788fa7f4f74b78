start-up from supply ramps and from enable, then saturation margins with the lo running
.include ../circuits/frontend.spice

.param tramp=10u
.param lo_on=0
.param held=1
.param asleep=0
.param lo_emf={0.3*lo_on}

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend

* supply, enable and the mid code's high bit ramp together
* With asleep = 1 the supply is already up and enable alone rises, over tramp. The enable's last point
* only places a breakpoint where the lo starts. ngspice sets none at a sine's delay, and a lo begun
* inside a long step left an offset on the switch gates that moved their margins by up to 100 mV.
vsupply vdd 0 dc {vdd*held} pwl(0 {vdd*held} {tramp} {vdd})
vcode3 code_src3 0 dc {vdd*held} pwl(0 {vdd*held} {tramp} {vdd})
rcode3 code_src3 code3 1k
venable enable_src 0 dc {vdd*held*(1-asleep)} pwl(0 {vdd*held*(1-asleep)} {tramp} {vdd} {lo_delay > 0 ? lo_delay : 1} {vdd})
renable enable_src enable 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k

rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include lo_quadrature.inc

.include if_loads.inc

.include sense_devices.inc

.include sense_bias.inc

* The loop also has a zero-current solution, so the reference operating point is held at the designed state.
.nodeset v(xdut.xreference.vn)=0.65 v(xdut.xreference.vp)={vdd-1.2}

.control
option noinit
set reference = ( @m.xsense_ref_core.msky130_fd_pr__nfet_01v8[id] @m.xsense_ref_pull.msky130_fd_pr__pfet_01v8[id] @m.xsense_ref_kick.msky130_fd_pr__nfet_01v8[id] )

* designed state
save $reference
op
let core = @m.xsense_ref_core.msky130_fd_pr__nfet_01v8[id]
set core_op = $&core

* Each ramp starts from zero: the transient's own operating point takes the sources' dc value, not the ramp's.
alterparam held = 0
reset
save $reference
tran 20n 30u 0 100n
let last = length(time) - 1
let core = @m.xsense_ref_core.msky130_fd_pr__nfet_01v8[id]
let pull = @m.xsense_ref_pull.msky130_fd_pr__pfet_01v8[id]
let kick = @m.xsense_ref_kick.msky130_fd_pr__nfet_01v8[id]
let iref_ratio = core[last] / $core_op
let startup_current_na = 1e9 * (abs(pull[last]) + abs(kick[last]))
print iref_ratio startup_current_na
destroy all

alterparam tramp = 1m
reset
save $reference
tran 2u 3m 0 10u
let last = length(time) - 1
let core = @m.xsense_ref_core.msky130_fd_pr__nfet_01v8[id]
let pull = @m.xsense_ref_pull.msky130_fd_pr__pfet_01v8[id]
let kick = @m.xsense_ref_kick.msky130_fd_pr__nfet_01v8[id]
let iref_ratio = core[last] / $core_op
let startup_current_na = 1e9 * (abs(pull[last]) + abs(kick[last]))
print iref_ratio startup_current_na
destroy all

* lna and mixer devices with the lo running, least vds - vdsat over the last 10 ns
alterparam held = 1
alterparam lo_on = 1
reset
foreach device in_p in_n cas_p cas_n replica_in replica_cascode gm_p gm_n q_gm_p q_gm_n
  save @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device sw_pp sw_pn sw_np sw_nn q_sw_pp q_sw_pn q_sw_np q_sw_nn
  save @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
* A 10 ps step moved every margin by under 1 mV against 4 ps.
tran 10p 30n 0 10p
let late = time >= 20n
let sat_margin_mv = 1e6
foreach device in_p in_n cas_p cas_n replica_in replica_cascode gm_p gm_n q_gm_p q_gm_n
  let margin_{$device} = 1e3 * vecmin((@m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
  print margin_{$device}
  let sat_margin_mv = min(sat_margin_mv, margin_{$device})
end
foreach device sw_pp sw_pn sw_np sw_nn q_sw_pp q_sw_pn q_sw_np q_sw_nn
  let margin_{$device} = 1e3 * vecmin((@m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
  print margin_{$device}
  let sat_margin_mv = min(sat_margin_mv, margin_{$device})
end
print sat_margin_mv
destroy all

* wake-up from enable, supply up, from the power-down operating point
* The lo, still on from the window above, starts at 5 us, the wake-up row's bound. Its 30 ns run
* on ngspice's own step control, whose margins read within 3 mV of a window stepped at 4 ps from the
* operating point (higher on the transconductors).
alterparam asleep = 1
alterparam tramp = 1n
alterparam lo_delay = 5u
reset
save $reference
foreach device in_p in_n cas_p cas_n replica_in replica_cascode gm_p gm_n q_gm_p q_gm_n
  save @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device sw_pp sw_pn sw_np sw_nn q_sw_pp q_sw_pn q_sw_np q_sw_nn
  save @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
tran 20n 5.03u
let last = length(time) - 1
let core = @m.xsense_ref_core.msky130_fd_pr__nfet_01v8[id]
let pull = @m.xsense_ref_pull.msky130_fd_pr__pfet_01v8[id]
let kick = @m.xsense_ref_kick.msky130_fd_pr__nfet_01v8[id]
let enable_iref_ratio = core[last] / $core_op
let enable_startup_current_na = 1e9 * (abs(pull[last]) + abs(kick[last]))
print enable_iref_ratio enable_startup_current_na

* least vds - vdsat over the last 10 ns
let late = time ge 5.02u
let enable_sat_margin_mv = 1e6
foreach device in_p in_n cas_p cas_n replica_in replica_cascode gm_p gm_n q_gm_p q_gm_n
  let enable_margin_{$device} = 1e3 * vecmin((@m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
  print enable_margin_{$device}
  let enable_sat_margin_mv = min(enable_sat_margin_mv, enable_margin_{$device})
end
foreach device sw_pp sw_pn sw_np sw_nn q_sw_pp q_sw_pn q_sw_np q_sw_nn
  let enable_margin_{$device} = 1e3 * vecmin((@m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
  print enable_margin_{$device}
  let enable_sat_margin_mv = min(enable_sat_margin_mv, enable_margin_{$device})
end
print enable_sat_margin_mv
.endc
.end
