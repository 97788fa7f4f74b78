mode control, supply current in power-down with the blocks' gates on en and en_n

vsupply vdd 0 {vdd}

* enable held low from the register through 1 kohm
venable enable_src 0 0
renable enable_src enable 1k

xdut enable en en_n vdd 0 mode_control

* Gate loads, every device that en or en_n drives in the macro. Their sources,
* drains and bodies sit on vload and 0, so that only the mode control's own
* current flows in vsupply.
vload vload 0 {vdd}

* on en: reference, trim mirror, mixer bias
xen_ref_pull_vp vload en vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_trim_nand0_n 0 en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xen_trim_nand0_p vload en vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xen_trim_nand1_n 0 en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xen_trim_nand1_p vload en vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xen_trim_nand2_n 0 en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xen_trim_nand2_p vload en vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xen_trim_nand3_n 0 en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xen_trim_nand3_p vload en vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xen_trim_pull_iin vload en vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.504 as=0.504 pd=2.88 ps=2.88
xen_bias_open_tail 0 en 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_bias_pull_ibias vload en vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_bias_pull_lo vload en vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_route_en en 0 20f

* on en_n: reference, lna, mixer bias, both if buffers
xen_n_ref_enable vload en_n vload vload sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_n_ref_pull_vn 0 en_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n_ref_pull_kick 0 en_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n_lna_pull_gate 0 en_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n_lna_pull_cascode 0 en_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n_bias_pull_gate 0 en_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n_buffer_i_drain_p vload en_n vload vload sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xen_n_buffer_i_drain_n vload en_n vload vload sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xen_n_buffer_i_pull_bias 0 en_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n_buffer_q_drain_p vload en_n vload vload sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xen_n_buffer_q_drain_n vload en_n vload vload sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xen_n_buffer_q_pull_bias 0 en_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_route_en_n en_n 0 25f

.control
save vsupply#branch vdd en en_n
tran 1n 200n
meas tran supply_current avg vsupply#branch from=100n to=200n
meas tran en_level find v(en) at=200n
meas tran en_n_level find v(en_n) at=200n
meas tran supply_level find v(vdd) at=200n

* Outputs off their rails count as a failure, so that a cell that draws
* little because it does not switch cannot pass.
let rails_held = (en_level lt 0.05) * (en_n_level gt supply_level - 0.05)
let off_current_na = -supply_current * 1e9
print en_level en_n_level rails_held
let off_current_na = off_current_na + 1e6 * (1 - rails_held)
print off_current_na
.endc
.end
