lna pin-to-tank gain at one code, mixer as load
.include ../circuits/frontend.spice

.param code=8

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.include lo_off.inc

.include register_pins.inc

.include if_loads.inc

.control
* the input pair's current, read in the source spirals because the drawn core's devices are renamed
op
let lna_current_ma = (l.xdut.xlna.xls_p.l1#branch + l.xdut.xlna.xls_n.l1#branch) * 1e3
print lna_current_ma

ac lin 161 2.0g 2.8g
let vpin = v(rf_p) - v(rf_n)
let gain = db((v(xdut.lna_p) - v(xdut.lna_n)) / vpin)
meas ac gain_db find gain at=2.40g
meas ac gain_centre_db find gain at=2.44g
meas ac gain_top_db find gain at=2.48g

* pin voltage over a matched pin's, 20 log|1 + S11|
let pin = db(2 * vpin)
meas ac pin_error_db find pin at=2.40g
let at_peak = real(frequency) * (gain ge vecmax(gain))
let gain_peak_ghz = vecmax(at_peak) / 1e9
print gain_peak_ghz
.endc
.end
