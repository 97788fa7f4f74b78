power-down supply current, and the voltages across the quad's switches with the lo running
.include ../circuits/frontend.spice

.param code=8
.param rf_emf=4.472m
.param signals=1
.param lo_emf={0.3*signals}

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

vrf_p rf_src_p 0 dc 0 sin(0 {rf_emf*signals} 2.40g 0 0 0)
vrf_n rf_src_n 0 dc 0 sin(0 {rf_emf*signals} 2.40g 0 0 180)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.include lo_quadrature.inc

.include register_pins.inc

.include if_loads.inc

.control
alter venable dc = 0

* lo and rf tone running, 48 lo periods after the first 10 ns
save vsupply#branch
foreach path i q
  save xdut.xmixer_{$path}.lo_gate_p xdut.xmixer_{$path}.lo_gate_n xdut.mixer_{$path}_p xdut.mixer_{$path}_n xdut.xmixer_{$path}.xcore.tail_p xdut.xmixer_{$path}.xcore.tail_n
end
* A 10 ps step read the off current within 2% and the switch stress within 0.1 mV of 4 ps.
tran 10p 30n 0 10p
meas tran supply_current avg vsupply#branch from=10n to=29.917n
let off_current_ua = -supply_current * 1e6
print off_current_ua

* Largest voltage between drain, gate and source of each switch of both quads. The body sits at vss
* under a channel held near vdd, so the gate oxide sees the gate against the channel, not against the body.
let switch_stress_v = 0
foreach path i q
  let gate_p = v(xdut.xmixer_{$path}.lo_gate_p)
  let gate_n = v(xdut.xmixer_{$path}.lo_gate_n)
  let out_p = v(xdut.mixer_{$path}_p)
  let out_n = v(xdut.mixer_{$path}_n)
  let tail_p = v(xdut.xmixer_{$path}.xcore.tail_p)
  let tail_n = v(xdut.xmixer_{$path}.xcore.tail_n)
  let stress = 0
  * drain to gate
  let stress = max(stress, vecmax(abs(out_p - gate_p)))
  let stress = max(stress, vecmax(abs(out_n - gate_n)))
  let stress = max(stress, vecmax(abs(out_n - gate_p)))
  let stress = max(stress, vecmax(abs(out_p - gate_n)))
  * gate to source
  let stress = max(stress, vecmax(abs(gate_p - tail_p)))
  let stress = max(stress, vecmax(abs(gate_n - tail_p)))
  let stress = max(stress, vecmax(abs(gate_p - tail_n)))
  let stress = max(stress, vecmax(abs(gate_n - tail_n)))
  * drain to source
  let stress = max(stress, vecmax(abs(out_p - tail_p)))
  let stress = max(stress, vecmax(abs(out_n - tail_p)))
  let stress = max(stress, vecmax(abs(out_n - tail_n)))
  let stress = max(stress, vecmax(abs(out_p - tail_n)))
  let switch_stress_{$path}_v = stress
  print switch_stress_{$path}_v
  let switch_stress_v = max(switch_stress_v, stress)
end
print switch_stress_v
destroy all

* lo and rf tone off
alterparam signals = 0
reset
alter venable dc = 0
save vsupply#branch
tran 1n 30n
meas tran supply_current avg vsupply#branch from=10n to=30n
let off_current_ua = -supply_current * 1e6
print off_current_ua
.endc
.end
