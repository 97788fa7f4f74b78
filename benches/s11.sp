input reflection of the rf pins at one code
.include ../circuits/frontend.spice

.param code=8

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

* one volt of differential emf, 50 ohms a pin
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* lo sources idle, with their impedance
.include lo_off.inc

.include register_pins.inc

.include if_loads.inc

.control
ac lin 301 2.3g 2.6g

* reflection at 100 ohms differential is 2 vpin / vemf - 1
let reflection = 2 * (v(rf_p) - v(rf_n)) - 1
let s11_curve = db(reflection)
meas ac s11_db max s11_curve from=2.40g to=2.48g
meas ac s11_centre_db find s11_curve at=2.44g
.endc
.end
