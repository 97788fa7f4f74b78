input reflection of the rf pins at one code
.include ../circuits/frontend.spice

.param code=8

xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 vdd 0 frontend
vsupply vdd 0 {vdd}

* one volt of differential emf, 50 ohms a pin
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* lo sources idle, with their impedance
rlo_p lo_p 0 50
rlo_n lo_n 0 50

vcode0 code_src0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code_src1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code_src2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code_src3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k

cload_p if_p 0 2p
rload_p if_p 0 10k
cload_n if_n 0 2p
rload_n if_n 0 10k

.control
ac lin 301 2.3g 2.6g

* reflection at 100 ohms differential is 2 vpin / vemf - 1
let reflection = 2 * (v(rf_p) - v(rf_n)) - 1
let s11_curve = db(reflection)
meas ac s11_db max s11_curve from=2.40g to=2.48g
meas ac s11_centre_db find s11_curve at=2.44g
.endc
.end
