chain double-sideband noise figure, an estimate from .noise at frozen lo phases
.include ../circuits/frontend.spice

.param code=8
.param lo_emf=0.3

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

* 100 ohm differential source, noiseless so that every noise counted is the chain's own
vin rf_src_p rf_src_n dc 0 ac 1 sin(0 8.944m 2.40g 0 0 0)
rrf_p rf_src_p rf_p 50 noisy=0
rrf_n rf_src_n rf_n 50 noisy=0
rreturn rf_src_n 0 1meg noisy=0

.include lo_quadrature.inc

.include register_pins.inc

.include if_loads.inc

* The lo is ac coupled, so a dc level at the lo pins never reaches the switches. A current between the switch
* gates holds the quad at one phase instead.
isteer xdut.xmixer_i.lo_gate_p xdut.xmixer_i.lo_gate_n dc 0

.control
* conversion gain from the source emf
save rf_src_p rf_src_n if_i_p if_i_n xdut.xmixer_i.lo_gate_p xdut.xmixer_i.lo_gate_n
tran 10p 110n 0 10p
let emf = v(rf_src_p) - v(rf_src_n)
let if = v(if_i_p) - v(if_i_n)
set wr_singlescale
set wr_vecnames
wrdata chain_noise.txt emf if

* lo swing across the switch gates, over the last 100 ns
let lo = v(xdut.xmixer_i.lo_gate_p) - v(xdut.xmixer_i.lo_gate_n)
let late = time >= 20n
let lo_swing = (vecmax(lo * late) - vecmin(lo * late)) / 2
print lo_swing
set swing = $&lo_swing
destroy all

* gate-to-gate resistance of the lo bias, for the steering current
save all
alter isteer dc = 10u
op
let lo_ohms = (v(xdut.xmixer_i.lo_gate_p) - v(xdut.xmixer_i.lo_gate_n)) / 10u
print lo_ohms
set ohms = $&lo_ohms
alter isteer dc = 0
destroy all

* lna noise referred to the emf at rf
noise v(xdut.lna_p, xdut.lna_n) vin lin 1 2.40g 2.40g
let lna_emf_noise = inoise_spectrum^2
print lna_emf_noise
destroy all

* mixer and buffer noise at the if, at eight frozen lo phases over a half period
foreach phase 0 0.3827 0.7071 0.9239 1 0.9239 0.7071 0.3827
  let steer = $phase * $swing / $ohms
  alter isteer dc = $&steer
  noise v(if_i_p, if_i_n) vin lin 1 10meg 10meg
  let frozen_if_noise = onoise_spectrum^2
  print frozen_if_noise
  destroy all
end
.endc
.end
