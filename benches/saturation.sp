saturation margins of the lna and mixer devices with the lo running, at one code
.include ../circuits/frontend.spice

.param code=8
.param lo_emf=0.3

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include lo_quadrature.inc

.include register_pins.inc

.include if_loads.inc

.include sense_devices.inc

* The loop also has a zero-current solution, so the reference operating point is held at the designed state.
.nodeset v(xdut.xreference.vn)=0.65 v(xdut.xreference.vp)={vdd-1.2}

.control
foreach device in_p in_n cas_p cas_n replica_in replica_cascode gm_p gm_n q_gm_p q_gm_n
  save @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xsense_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device sw_pp sw_pn sw_np sw_nn q_sw_pp q_sw_pn q_sw_np q_sw_nn
  save @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
* A 10 ps step moved every margin by under 1 mV against 4 ps.
tran 10p 30n 0 10p

* least vds - vdsat over the last 10 ns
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
.endc
.end
