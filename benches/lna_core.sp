lna core, input devices' current over the replica's at the bias the lna gives

.param code=8
.param unit=2u

vsupply vdd 0 {vdd}

xdut g_p g_n s_p s_n d_p d_n bias cascode vdd 0 lna_core

* trim current, fixed part into the cascode line and switched part below the level shift
ifixed vdd cascode {19 * unit}
iswitched vdd bias {code * unit}
xshift cascode bias 0 sky130_fd_pr__res_high_po w=0.69 l=23

* gates from the bias line through the parent's gate resistors
xrg_p bias g_p 0 sky130_fd_pr__res_high_po w=0.35 l=30
xrg_n bias g_n 0 sky130_fd_pr__res_high_po w=0.35 l=30

* sources to ground through ammeters, drains near vdd as under the tank spirals
vs_p s_p 0 0
vs_n s_n 0 0
rd_p vdd d_p 20
rd_n vdd d_n 20

* replica current, read back as a voltage
vreplica replica 0 {(19 + code) * unit}

.control
op
let replica = v(replica)
let ratio_p = i(vs_p) / replica
let ratio_n = i(vs_n) / replica
let error_p_pct = 100 * (ratio_p / 12 - 1)
let error_n_pct = 100 * (ratio_n / 12 - 1)
let input_p_ua = 1e6 * i(vs_p)
let mid_p = v(xdut.mid_p)
let replica_mid = v(xdut.replica_mid)
let bias_line = v(bias)
let cascode_line = v(cascode)
print input_p_ua ratio_p ratio_n mid_p replica_mid bias_line cascode_line
let ratio_error_pct = abs(error_p_pct)
if abs(error_n_pct) gt ratio_error_pct
  let ratio_error_pct = abs(error_n_pct)
end
print ratio_error_pct
.endc
.end
