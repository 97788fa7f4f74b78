receive chain, two-tone intermodulation at two levels
.include ../circuits/frontend.spice

.param code=8
.param lo_emf=0.3
.param tone_emf=4.472m

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

* two equal tones at 2.395 and 2.400 GHz, 50 ohms a pin
* 4.472 mV emf a pin is -40 dBm available a tone at 100 ohms differential
vrf_p1 rf_src_p rf_mid_p dc 0 sin(0 {tone_emf} 2.395g 0 0 0)
vrf_p2 rf_mid_p 0 dc 0 sin(0 {tone_emf} 2.400g 0 0 0)
vrf_n1 rf_src_n rf_mid_n dc 0 sin(0 {tone_emf} 2.395g 0 0 180)
vrf_n2 rf_mid_n 0 dc 0 sin(0 {tone_emf} 2.400g 0 0 180)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.include lo_quadrature.inc

.include register_pins.inc

.include if_loads.inc

* The levels sit at -40 and -35 dBm a tone because the gain already falls 0.6 dB at -30 dBm, where the
* products no longer rise 3 dB a dB.
.control
set wr_singlescale
set wr_vecnames

* low level, -40 dBm a tone
save rf_src_p rf_src_n rf_p rf_n if_i_p if_i_n
tran 8p 250n 0 8p
let source = v(rf_src_p) - v(rf_src_n)
let rf = v(rf_p) - v(rf_n)
let if = v(if_i_p) - v(if_i_n)
wrdata two_tone_low.txt source rf if

* high level, -35 dBm a tone
alterparam tone_emf = 7.952m
reset
save rf_src_p rf_src_n rf_p rf_n if_i_p if_i_n
tran 8p 250n 0 8p
let source = v(rf_src_p) - v(rf_src_n)
let rf = v(rf_p) - v(rf_n)
let if = v(if_i_p) - v(if_i_n)
wrdata two_tone_high.txt source rf if
.endc
.end
