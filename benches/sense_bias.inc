* sense copies of the bias devices
* Extraction renames a drawn cell's devices but keeps its labelled nets, so each bias current that a testbench
* follows is read from a copy of its device at the extracted terminal voltages. The copies sit on voltage
* followers and load nothing. Under mismatch a copy draws its own offset, so a testbench reads it against its
* own operating point.

* copies of the nets
ecopy_bias_vdd bias_vdd 0 vdd 0 1
ecopy_ref_vn ref_vn 0 xdut.xreference.vn 0 1
ecopy_ref_vp ref_vp 0 xdut.xreference.vp 0 1
ecopy_ref_vcas ref_vcas 0 xdut.xreference.vcas 0 1
ecopy_ref_tail1 ref_tail1 0 xdut.xreference.tail1 0 1
ecopy_ref_tail3 ref_tail3 0 xdut.xreference.tail3 0 1
ecopy_ref_tail4 ref_tail4 0 xdut.xreference.tail4 0 1
ecopy_ref_kick ref_kick 0 xdut.xreference.kick 0 1
ecopy_ref_pull_top ref_pull_top 0 xdut.xreference.pull_top 0 1
ecopy_ref_pull1 ref_pull1 0 xdut.xreference.pull1 0 1
ecopy_ib_trim bias_ib_trim 0 xdut.ib_trim 0 1
ecopy_ib_mixer bias_ib_mixer 0 xdut.ib_mixer 0 1
ecopy_ib_buffer bias_ib_buffer 0 xdut.ib_buffer 0 1
ecopy_if_i_p bias_if_i_p 0 if_i_p 0 1
ecopy_if_i_n bias_if_i_n 0 if_i_n 0 1
ecopy_if_q_p bias_if_q_p 0 if_q_p 0 1
ecopy_if_q_n bias_if_q_n 0 if_q_n 0 1

* reference core, start-up and outputs
xsense_ref_core ref_tail1 ref_vn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsense_ref_diode ref_vp ref_vp bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsense_ref_pull ref_pull1 ref_vn ref_pull_top bias_vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense_ref_kick ref_vp ref_kick 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_out_trim bias_ib_trim ref_vcas ref_tail3 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsense_out_mixer bias_ib_mixer ref_vcas ref_tail4 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsense_out_buffer bias_ib_buffer ref_vp bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=32.58 ps=65.16

* mixer bias mirror and the if buffers' sinks
xsense_mixer_mirror bias_ib_mixer bias_ib_mixer bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=192 l=3 nf=8 ad=55.7 as=55.7 pd=385 ps=385
xsense_sink_i_p bias_if_i_p bias_ib_buffer 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
xsense_sink_i_n bias_if_i_n bias_ib_buffer 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
xsense_sink_q_p bias_if_q_p bias_ib_buffer 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
xsense_sink_q_n bias_if_q_n bias_ib_buffer 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
