lna two-port stability, 0.1 to 10 GHz
.include ../circuits/frontend.spice

* the frontend's blocks, wired as in frontend, with port 2 across the lna outputs
xreference ib_trim ib_mixer ib_buffer vdd 0 reference
xtrim ib_trim code0 code1 code2 code3 lna_bias vdd 0 trim_mirror
xlna rf_p rf_n lna_p lna_n lna_bias vdd 0 lna
xmixer lna_p lna_n lo_p lo_n mixer_p mixer_n ib_mixer vdd 0 mixer
xbuffer mixer_p mixer_n if_p if_n ib_buffer vdd 0 if_buffer
cw_route_lna_p lna_p 0 20f
cw_route_lna_n lna_n 0 20f
cw_route_mixer_p mixer_p 0 10f
cw_route_mixer_n mixer_n 0 10f
cw_route_lna_bias lna_bias 0 15f
cw_route_ib_trim ib_trim 0 10f
cw_route_ib_mixer ib_mixer 0 15f
cw_route_ib_buffer ib_buffer 0 15f
vsupply vdd 0 {vdd}

* differential ports, 100 ohms
vport1 rf_p rf_n dc 0 ac 1 portnum 1 z0 100
vport2 lna_p lna_n dc 0 ac 1 portnum 2 z0 100
rreturn rf_n 0 1meg

rlo_p lo_p 0 50
rlo_n lo_n 0 50

.param code=8
.include code_pins.inc

.include if_loads.inc

.control
sp dec 100 0.1g 10g
set wr_singlescale
set wr_vecnames
wrdata stability.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
