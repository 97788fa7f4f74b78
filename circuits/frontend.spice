* receive front end, rf pins to if pins
.include mode_control.spice
.include lna.spice
.include mixer.spice

.subckt frontend rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 enable vdd vss

* mode
xmode enable en en_n vdd vss mode_control

* bias
xreference ib_trim ib_mixer ib_buffer en en_n vdd vss reference
xtrim ib_trim code0 code1 code2 code3 lna_cascode lna_gate en vdd vss trim_mirror

* signal path
xlna rf_p rf_n lna_p lna_n lna_cascode lna_gate en_n vdd vss lna
xmixer lna_p lna_n lo_p lo_n mixer_p mixer_n ib_mixer en en_n vdd vss mixer
xbuffer mixer_p mixer_n if_p if_n ib_buffer en_n vdd vss if_buffer

* routing between blocks
cw_route_lna_p lna_p vss 20f $ tank to mixer, about 100 um of metal 3
cw_route_lna_n lna_n vss 20f
cw_route_mixer_p mixer_p vss 10f
cw_route_mixer_n mixer_n vss 10f
cw_route_lna_cascode lna_cascode vss 15f
cw_route_lna_gate lna_gate vss 15f
cw_route_ib_trim ib_trim vss 10f
cw_route_ib_mixer ib_mixer vss 15f
cw_route_ib_buffer ib_buffer vss 15f
cw_route_en en vss 20f $ mode lines to every block
cw_route_en_n en_n vss 20f
.ends frontend
