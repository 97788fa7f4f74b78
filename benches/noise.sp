lna noise figure at 2.44 GHz, mixer input as load
.include ../circuits/frontend.spice

.param code=8

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

* noiseless 100 ohm differential source, so that inoise is the lna's own
vin rf_src_p rf_src_n dc 0 ac 1
rrf_p rf_src_p rf_p 50 noisy=0
rrf_n rf_src_n rf_n 50 noisy=0
rreturn rf_src_n 0 1meg noisy=0

.include lo_off.inc

.include register_pins.inc

.include if_loads.inc

.control
noise v(xdut.lna_p, xdut.lna_n) vin lin 1 2.44g 2.44g
setplot noise1
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)
let nf_db = 10 * log10(factor)
print nf_db
.endc
.end
