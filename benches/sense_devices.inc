* sense devices for the saturation margins
* Each copies one lna or mixer device's size and terminal voltages and reports its own vdsat. A drawn cell's
* devices are renamed on extraction, but its labelled nets keep their names.

* copies of the lna nets
ecopy_lna_g_p lna_g_p 0 xdut.xlna.g_p 0 1
ecopy_lna_g_n lna_g_n 0 xdut.xlna.g_n 0 1
ecopy_lna_s_p lna_s_p 0 xdut.xlna.s_p 0 1
ecopy_lna_s_n lna_s_n 0 xdut.xlna.s_n 0 1
ecopy_lna_mid_p lna_mid_p 0 xdut.xlna.xcore.mid_p 0 1
ecopy_lna_mid_n lna_mid_n 0 xdut.xlna.xcore.mid_n 0 1
ecopy_lna_d_p lna_d_p 0 xdut.lna_p 0 1
ecopy_lna_d_n lna_d_n 0 xdut.lna_n 0 1
ecopy_lna_cascode lna_cascode 0 xdut.lna_cascode 0 1
ecopy_lna_gate lna_gate 0 xdut.lna_gate 0 1
ecopy_lna_replica lna_replica 0 xdut.xlna.xcore.replica_mid 0 1

* copies of the mixer nets
ecopy_mix_g_p mix_g_p 0 xdut.xmixer_i.g_p 0 1
ecopy_mix_g_n mix_g_n 0 xdut.xmixer_i.g_n 0 1
ecopy_mix_s_p mix_s_p 0 xdut.xmixer_i.s_p 0 1
ecopy_mix_s_n mix_s_n 0 xdut.xmixer_i.s_n 0 1
ecopy_mix_tail_p mix_tail_p 0 xdut.xmixer_i.xcore.tail_p 0 1
ecopy_mix_tail_n mix_tail_n 0 xdut.xmixer_i.xcore.tail_n 0 1
ecopy_mix_lo_p mix_lo_p 0 xdut.xmixer_i.lo_gate_p 0 1
ecopy_mix_lo_n mix_lo_n 0 xdut.xmixer_i.lo_gate_n 0 1
ecopy_mix_out_p mix_out_p 0 xdut.mixer_i_p 0 1
ecopy_mix_out_n mix_out_n 0 xdut.mixer_i_n 0 1

* copies of the q mixer nets
ecopy_mix_q_g_p mix_q_g_p 0 xdut.xmixer_q.g_p 0 1
ecopy_mix_q_g_n mix_q_g_n 0 xdut.xmixer_q.g_n 0 1
ecopy_mix_q_s_p mix_q_s_p 0 xdut.xmixer_q.s_p 0 1
ecopy_mix_q_s_n mix_q_s_n 0 xdut.xmixer_q.s_n 0 1
ecopy_mix_q_tail_p mix_q_tail_p 0 xdut.xmixer_q.xcore.tail_p 0 1
ecopy_mix_q_tail_n mix_q_tail_n 0 xdut.xmixer_q.xcore.tail_n 0 1
ecopy_mix_q_lo_p mix_q_lo_p 0 xdut.xmixer_q.lo_gate_p 0 1
ecopy_mix_q_lo_n mix_q_lo_n 0 xdut.xmixer_q.lo_gate_n 0 1
ecopy_mix_q_out_p mix_q_out_p 0 xdut.mixer_q_p 0 1
ecopy_mix_q_out_n mix_q_out_n 0 xdut.mixer_q_n 0 1

* lna_core devices
xsense_in_p lna_mid_p lna_g_p lna_s_p 0 sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=55.7 as=55.7 pd=384.6 ps=384.6
xsense_in_n lna_mid_n lna_g_n lna_s_n 0 sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=55.7 as=55.7 pd=384.6 ps=384.6
xsense_cas_p lna_d_p lna_cascode lna_mid_p 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.9 as=13.9 pd=96.6 ps=96.6
xsense_cas_n lna_d_n lna_cascode lna_mid_n 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.9 as=13.9 pd=96.6 ps=96.6
xsense_replica_in lna_replica lna_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsense_replica_cascode lna_gate lna_cascode lna_replica 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.24 as=2.24 pd=17.12 ps=17.12

* mixer_core devices
xsense_gm_p mix_tail_p mix_g_p mix_s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsense_gm_n mix_tail_n mix_g_n mix_s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsense_sw_pp mix_out_p mix_lo_p mix_tail_p 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsense_sw_pn mix_out_n mix_lo_n mix_tail_p 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsense_sw_np mix_out_n mix_lo_p mix_tail_n 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsense_sw_nn mix_out_p mix_lo_n mix_tail_n 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6

* q mixer_core devices
xsense_q_gm_p mix_q_tail_p mix_q_g_p mix_q_s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsense_q_gm_n mix_q_tail_n mix_q_g_n mix_q_s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsense_q_sw_pp mix_q_out_p mix_q_lo_p mix_q_tail_p 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsense_q_sw_pn mix_q_out_n mix_q_lo_n mix_q_tail_p 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsense_q_sw_np mix_q_out_n mix_q_lo_p mix_q_tail_n 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsense_q_sw_nn mix_q_out_p mix_q_lo_n mix_q_tail_n 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
