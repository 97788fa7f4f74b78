reference and trim mirror: bias currents and start-up

.param code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param tramp=10u

* supply and code pins, ramped together
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcode0 drive0 0 dc {vdd*bit0} pwl(0 0 {tramp} {vdd*bit0})
vcode1 drive1 0 dc {vdd*bit1} pwl(0 0 {tramp} {vdd*bit1})
vcode2 drive2 0 dc {vdd*bit2} pwl(0 0 {tramp} {vdd*bit2})
vcode3 drive3 0 dc {vdd*bit3} pwl(0 0 {tramp} {vdd*bit3})
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k

* blocks under test
xref ref_trim ref_mixer ref_buffer vdd 0 ref_supply 0 reference
xtrim iin code0 code1 code2 code3 lna_fixed lna_switched vdd vdd 0 trim_mirror

* ammeters
vsense_ref vdd ref_supply 0
vsense_trim iin ref_trim 0
vsense_mixer mixer_bias ref_mixer 0
vsense_buffer ref_buffer buffer_bias 0
vsense_fixed lna_fixed lna_cascode 0
vsense_switched lna_switched lna_gate 0

* bias diodes of the mixer and the two if buffers
xdiode_mixer mixer_bias mixer_bias vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=3 nf=8 ad=55.7 as=55.7 pd=385 ps=385
xdiode_buffer_i buffer_bias buffer_bias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_buffer_q buffer_bias buffer_bias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense copies of the core's nfets
* Extraction renames the drawn reference's devices, so their currents come from copies at its labelled nets.
ecopy_vn core_vn 0 xref.vn 0 1
ecopy_tail1 core_tail1 0 xref.tail1 0 1
ecopy_tail2 core_tail2 0 xref.tail2 0 1
ecopy_rs core_rs 0 xref.rs 0 1
xsense_m1 core_tail1 core_vn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsense_m2 core_tail2 core_vn core_rs 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32

* lna bias lines, a copy of its level shift and replica
* The fixed units drop across the shift to the gate line, so the cascode line sits 0.3 to 0.55 V above it.
xshift lna_cascode lna_gate 0 sky130_fd_pr__res_high_po w=0.69 l=23
xreplica_in replica_mid lna_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xreplica_cascode lna_gate lna_cascode replica_mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The loop has a zero-current solution. Hold the operating point at the designed state so that
* the ramps below are compared with it even when the start-up fails.
.nodeset v(xref.vn)=0.65 v(xref.vp)={vdd-1.2}

.control
option noinit

* The start-up current is taken as what the reference draws beyond its core and sourced output branches,
* from devices that stay in the netlist when the start-up is removed.
save all @m.xsense_m1.msky130_fd_pr__nfet_01v8[id] @m.xsense_m1.msky130_fd_pr__nfet_01v8[gm]
save @m.xsense_m2.msky130_fd_pr__nfet_01v8[id]

* operating point
op
let m1 = @m.xsense_m1.msky130_fd_pr__nfet_01v8[id]
let m2 = @m.xsense_m2.msky130_fd_pr__nfet_01v8[id]
let gm1 = @m.xsense_m1.msky130_fd_pr__nfet_01v8[gm]
let ib_trim_ua = 1e6*i(vsense_trim)
let ib_mixer_ua = 1e6*i(vsense_mixer)
let ib_buffer_ua = 1e6*i(vsense_buffer)
let lna_fixed_ua = 1e6*i(vsense_fixed)
let lna_switched_ua = 1e6*i(vsense_switched)
let lna_bias_ua = lna_fixed_ua + lna_switched_ua
let cascode_line = v(lna_cascode)
let gate_line = v(lna_gate)
let core_ua = 1e6*m1
let supply_ua = -1e6*i(vsup)
let reference_ua = 1e6*i(vsense_ref)
let gm_r = gm1*v(xref.rs)/m2
print ib_trim_ua ib_mixer_ua ib_buffer_ua lna_fixed_ua lna_switched_ua lna_bias_ua core_ua reference_ua supply_ua gm_r
print cascode_line gate_line
set core_op = $&m1

* The ramps start from the zero state. The supply and code sources get a dc value of 0, because
* the transient's own operating point takes the dc value, not the value of the ramp at time 0.
alter vsup dc = 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0

* 10 us ramp, 20 us to settle
tran 20n 30u 0 100n
let last = length(time) - 1
let m1 = @m.xsense_m1.msky130_fd_pr__nfet_01v8[id]
let m2 = @m.xsense_m2.msky130_fd_pr__nfet_01v8[id]
let startup = i(vsense_ref) - m1 - m2 - i(vsense_buffer)
let iref_ratio_10us = m1[last]/$core_op
print iref_ratio_10us
let startup_end = startup[last]
set startup_10us = $&startup_end

* 1 ms ramp, 50 us to settle
alterparam tramp=1m
reset
save all @m.xsense_m1.msky130_fd_pr__nfet_01v8[id]
save @m.xsense_m2.msky130_fd_pr__nfet_01v8[id]
alter vsup dc = 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
tran 1u 1.05m 0 10u
let last = length(time) - 1
let m1 = @m.xsense_m1.msky130_fd_pr__nfet_01v8[id]
let m2 = @m.xsense_m2.msky130_fd_pr__nfet_01v8[id]
let startup = i(vsense_ref) - m1 - m2 - i(vsense_buffer)
let iref_ratio_1ms = m1[last]/$core_op
print iref_ratio_1ms

* start-up branch after either ramp
let startup_end = startup[last]
let startup_current_ua = 1e6*startup_end
if $startup_10us gt startup_end
  let startup_current_ua = 1e6*$startup_10us
end
print startup_current_ua
.endc

.end
