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
xref ref_trim ref_mixer ref_buffer ref_supply 0 reference
xtrim iin code0 code1 code2 code3 iout vdd 0 trim_mirror

* ammeters
vsense_ref vdd ref_supply 0
vsense_trim iin ref_trim 0
vsense_mixer ref_mixer mixer_bias 0
vsense_buffer ref_buffer buffer_bias 0
vsense_lna iout lna_bias 0

* bias diodes of the mixer, the if buffer and the lna
xdiode_mixer mixer_bias mixer_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_buffer buffer_bias buffer_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_lna lna_bias lna_bias 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18

* The loop has a zero-current solution. Hold the operating point at the designed state so that
* the ramps below are compared with it even when the start-up fails.
.nodeset v(xref.vn)=0.65 v(xref.vp)={vdd-1.2}

.control
option noinit

* The start-up current is taken as what the reference draws beyond its core and output branches,
* from devices that stay in the netlist when the start-up is removed.
save all @m.xref.xm1.msky130_fd_pr__nfet_01v8[id] @m.xref.xm1.msky130_fd_pr__nfet_01v8[gm]
save @m.xref.xm2a.msky130_fd_pr__nfet_01v8[id] @m.xref.xm2b.msky130_fd_pr__nfet_01v8[id]
save @m.xref.xm2c.msky130_fd_pr__nfet_01v8[id] @m.xref.xm2d.msky130_fd_pr__nfet_01v8[id]

* operating point
op
let m1 = @m.xref.xm1.msky130_fd_pr__nfet_01v8[id]
let m2a = @m.xref.xm2a.msky130_fd_pr__nfet_01v8[id]
let m2b = @m.xref.xm2b.msky130_fd_pr__nfet_01v8[id]
let m2c = @m.xref.xm2c.msky130_fd_pr__nfet_01v8[id]
let m2d = @m.xref.xm2d.msky130_fd_pr__nfet_01v8[id]
let m2 = m2a + m2b + m2c + m2d
let gm1 = @m.xref.xm1.msky130_fd_pr__nfet_01v8[gm]
let ib_trim_ua = 1e6*i(vsense_trim)
let ib_mixer_ua = 1e6*i(vsense_mixer)
let ib_buffer_ua = 1e6*i(vsense_buffer)
let iout_ua = 1e6*i(vsense_lna)
let core_ua = 1e6*m1
let supply_ua = -1e6*i(vsup)
let gm_r = gm1*v(xref.rs)/m2
print ib_trim_ua ib_mixer_ua ib_buffer_ua iout_ua core_ua supply_ua gm_r
set core_op = $&m1
set lna_bias = $&v(lna_bias)

* trim output held at 0.45 V and then at 0.75 V by a shift above the lna diode
let shift = 0.45 - $lna_bias
alter vsense_lna dc = $&shift
op
set iout_low = $&i(vsense_lna)
let shift = 0.75 - $lna_bias
alter vsense_lna dc = $&shift
op
let iout_compliance = i(vsense_lna)/$iout_low
print iout_compliance
alter vsense_lna dc = 0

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
let m1 = @m.xref.xm1.msky130_fd_pr__nfet_01v8[id]
let m2a = @m.xref.xm2a.msky130_fd_pr__nfet_01v8[id]
let m2b = @m.xref.xm2b.msky130_fd_pr__nfet_01v8[id]
let m2c = @m.xref.xm2c.msky130_fd_pr__nfet_01v8[id]
let m2d = @m.xref.xm2d.msky130_fd_pr__nfet_01v8[id]
let startup = i(vsense_ref) - m1 - m2a - m2b - m2c - m2d - i(vsense_mixer) - i(vsense_buffer)
let iref_ratio_10us = m1[last]/$core_op
print iref_ratio_10us
let startup_end = startup[last]
set startup_10us = $&startup_end

* 1 ms ramp, 50 us to settle
alterparam tramp=1m
reset
save all @m.xref.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xref.xm2a.msky130_fd_pr__nfet_01v8[id] @m.xref.xm2b.msky130_fd_pr__nfet_01v8[id]
save @m.xref.xm2c.msky130_fd_pr__nfet_01v8[id] @m.xref.xm2d.msky130_fd_pr__nfet_01v8[id]
alter vsup dc = 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
tran 1u 1.05m 0 10u
let last = length(time) - 1
let m1 = @m.xref.xm1.msky130_fd_pr__nfet_01v8[id]
let m2a = @m.xref.xm2a.msky130_fd_pr__nfet_01v8[id]
let m2b = @m.xref.xm2b.msky130_fd_pr__nfet_01v8[id]
let m2c = @m.xref.xm2c.msky130_fd_pr__nfet_01v8[id]
let m2d = @m.xref.xm2d.msky130_fd_pr__nfet_01v8[id]
let startup = i(vsense_ref) - m1 - m2a - m2b - m2c - m2d - i(vsense_mixer) - i(vsense_buffer)
let iref_ratio_1ms = m1[last]/$core_op
print iref_ratio_1ms

* start-up branch after either ramp
let startup_end = startup[last]
let startup_current_ua = 1e6*startup_end
if $startup_10us > startup_end
  let startup_current_ua = 1e6*$startup_10us
end
print startup_current_ua
.endc

.end
