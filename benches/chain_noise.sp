chain double-sideband noise figure, an estimate from .noise at frozen lo phases
.include ../circuits/frontend.spice

.param code=8
.param lo_emf=0.3

xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 vdd 0 frontend
vsupply vdd 0 {vdd}

* 100 ohm differential source, noiseless so that every noise counted is the chain's own
vin rf_src_p rf_src_n dc 0 ac 1 sin(0 8.944m 2.40g 0 0 0)
rrf_p rf_src_p rf_p 50 noisy=0
rrf_n rf_src_n rf_n 50 noisy=0
rreturn rf_src_n 0 1meg noisy=0

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf} 2.41g 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 {lo_emf} 2.41g 0 0 180)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

.include code_pins.inc

.include if_loads.inc

.control
* conversion gain from the source emf
save rf_src_p rf_src_n if_p if_n
tran 4p 150n 0 4p
let emf = v(rf_src_p) - v(rf_src_n)
let if = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata chain_noise.txt emf if
destroy all
save all

* lna noise referred to the emf at rf
noise v(xdut.lna_p, xdut.lna_n) vin lin 1 2.40g 2.40g
let lna_emf_noise = inoise_spectrum^2
print lna_emf_noise
destroy all

* mixer and buffer noise at the if, at eight frozen lo phases over a half period (300 mV lo)
foreach level 0 0.1148 0.2121 0.2772 0.3 0.2772 0.2121 0.1148
  alter vlo_p dc = $level
  alter vlo_n dc = -$level
  noise v(if_p, if_n) vin lin 1 10meg 10meg
  let frozen_if_noise = onoise_spectrum^2
  print frozen_if_noise
  destroy all
end
.endc
.end
