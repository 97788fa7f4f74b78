supply power while receiving
.include ../circuits/frontend.spice

.param code=8
.param rf_emf=4.472m
.param lo_emf=0.3

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

vrf_p rf_src_p 0 dc 0 sin(0 {rf_emf} 2.40g 0 0 0)
vrf_n rf_src_n 0 dc 0 sin(0 {rf_emf} 2.40g 0 0 180)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.include lo_quadrature.inc

* the code and enable drivers' current is the register's, not the macro's
.include register_pins.inc

.include if_loads.inc

.control
save vdd vsupply#branch
* A 10 ps step read the power within 0.001% of 4 ps.
tran 10p 30n 0 10p

* 48 lo periods
meas tran supply_current avg vsupply#branch from=10n to=29.917n
meas tran supply_voltage avg v(vdd) from=10n to=29.917n
let power_mw = -supply_current * supply_voltage * 1e3
let current_ma = -supply_current * 1e3
print power_mw current_ma
.endc
.end
