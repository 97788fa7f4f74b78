receive chain, conversion gain at one code
.include ../circuits/frontend.spice

.param code=8
.param rf_emf=4.472m
.param lo_emf=0.3

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

* -40 dBm available at 2.40 GHz, 50 ohms a pin, with an ac part for the trim bench's noise run
vrf_p rf_src_p 0 dc 0 ac 0.5 sin(0 {rf_emf} 2.40g 0 0 0)
vrf_n rf_src_n 0 dc 0 ac 0.5 180 sin(0 {rf_emf} 2.40g 0 0 180)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.include lo_quadrature.inc

.include register_pins.inc

.include if_loads.inc

.control
save rf_p rf_n if_i_p if_i_n if_q_p if_q_n
tran 10p 110n 0 10p
let rf = v(rf_p) - v(rf_n)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
set wr_singlescale
set wr_vecnames
wrdata chain.txt rf if_i if_q
.endc
.end
