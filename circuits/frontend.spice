* receive front end, rf pins to the i and q if pins
.include lna.spice
.include mixer.spice

.subckt frontend rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd vss

* mode
xmode enable en en_n vdd vss mode_control

* bias
xreference ib_trim ib_mixer ib_buffer en en_n vdd vss reference
xtrim ib_trim code0 code1 code2 code3 lna_cascode lna_gate en vdd vss trim_mirror

* one mixer bias for both paths, so that i and q see one gate and one lo line
xmixer_bias ib_mixer mixer_gate mixer_lo en en_n vdd vss mixer_bias
xdecouple_gate mixer_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xdecouple_lo mixer_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* signal path, both mixers on the one tank
xlna rf_p rf_n lna_p lna_n lna_cascode lna_gate en_n vdd vss lna
xmixer_i lna_p lna_n lo_i_p lo_i_n mixer_i_p mixer_i_n mixer_gate mixer_lo vdd vss mixer
xmixer_q lna_p lna_n lo_q_p lo_q_n mixer_q_p mixer_q_n mixer_gate mixer_lo vdd vss mixer
xbuffer_i mixer_i_p mixer_i_n if_i_p if_i_n ib_buffer en_n vdd vss if_buffer
xbuffer_q mixer_q_p mixer_q_n if_q_p if_q_n ib_buffer en_n vdd vss if_buffer

* routing between blocks
* The i and q paths are placed as mirror images about the lna, so each carries the same estimates.
cw_route_lna_i_p lna_p vss 20f $ tank to each mixer, about 100 um of metal 3
cw_route_lna_i_n lna_n vss 20f
cw_route_lna_q_p lna_p vss 20f
cw_route_lna_q_n lna_n vss 20f
cw_route_mixer_i_p mixer_i_p vss 10f
cw_route_mixer_i_n mixer_i_n vss 10f
cw_route_mixer_q_p mixer_q_p vss 10f
cw_route_mixer_q_n mixer_q_n vss 10f
cw_route_mixer_gate mixer_gate vss 20f $ to both mixers
cw_route_mixer_lo mixer_lo vss 20f
cw_route_lna_cascode lna_cascode vss 15f
cw_route_lna_gate lna_gate vss 15f
cw_route_ib_trim ib_trim vss 10f
cw_route_ib_mixer ib_mixer vss 15f
cw_route_ib_buffer ib_buffer vss 25f $ to both buffers
cw_route_en en vss 20f $ mode lines to every block
cw_route_en_n en_n vss 25f
.ends frontend
