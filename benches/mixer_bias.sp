mixer bias, each replica leg's current against half the mirror's input

vsupply vdd 0 {vdd}

* the reference's cascoded nfet output pulls 20 uA out of the mirror
iref ibias 0 20u

* receive mode
ven en 0 {vdd}
ven_n en_n 0 0

xdut ibias gate_bias lo_bias en en_n vdd 0 mixer_bias

* Gate line into both mixers' transconductor gates through their bias
* resistors, and its decoupling. The gates draw no current at dc, so the
* resistors end open.
xrg_i_p gate_bias g_i_p 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrg_i_n gate_bias g_i_n 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrg_q_p gate_bias g_q_p 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrg_q_n gate_bias g_q_n 0 sky130_fd_pr__res_high_po w=0.35 l=20
xdecouple_gate gate_bias 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_route_mixer_gate gate_bias 0 20f

* lo line into both quads' switch gates, likewise
xrlo_i_p lo_bias lo_gate_i_p 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrlo_i_n lo_bias lo_gate_i_n 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrlo_q_p lo_bias lo_gate_q_p 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrlo_q_n lo_bias lo_gate_q_n 0 sky130_fd_pr__res_high_po w=0.35 l=20
xdecouple_lo lo_bias 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_route_mixer_lo lo_bias 0 20f

* Copies of xlevel_sink and xlevel_tail, each carrying the 10 uA that a leg
* should, so that a leg's current is 10 uA times its resistor's voltage over
* the copy's. Magic extracts the cell's resistors as the kit's fixed-width
* model, so the copies are that model too.
icopy_sink 0 copy_sink 10u
xcopy_sink copy_sink 0 0 sky130_fd_pr__res_high_po_0p35 l=37
icopy_tail 0 copy_tail 10u
xcopy_tail copy_tail 0 0 sky130_fd_pr__res_high_po_0p35 l=57

.control
op
let gate_leg_ua = 10 * v(xdut.replica_source) / v(copy_sink)
let lo_leg_ua = 10 * (v(xdut.replica_tail) - v(xdut.tail_open)) / v(copy_tail)
let replicas_ua = 1e6 * -i(vsupply) - 20
let gate_line = v(gate_bias)
let lo_line = v(lo_bias)
let mirror_line = v(ibias)
print gate_leg_ua lo_leg_ua replicas_ua gate_line lo_line mirror_line

let gate_error_pct = 100 * (gate_leg_ua / 10 - 1)
let lo_error_pct = 100 * (lo_leg_ua / 10 - 1)
print gate_error_pct lo_error_pct
let leg_error_pct = abs(gate_error_pct)
if abs(lo_error_pct) > leg_error_pct
  let leg_error_pct = abs(lo_error_pct)
end
print leg_error_pct
.endc
.end
