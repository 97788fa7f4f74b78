supply ramp with enable low, wake-up from enable, and restart after a short power-down pulse
.include ../circuits/frontend.spice

.param code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param tramp=10u
.param twake=12u
.param tpulse=19u
.param tedge=1n
.param trestart={tpulse+tedge+100n}
.param held=1
.csparam tstop={trestart+6.5u}

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend

* supply and code pins ramp together, as a register on the same rail would
vsupply vdd 0 dc {vdd*held} pwl(0 {vdd*held} {tramp} {vdd})
vcode0 code_src0 0 dc {vdd*held*bit0} pwl(0 {vdd*held*bit0} {tramp} {vdd*bit0})
vcode1 code_src1 0 dc {vdd*held*bit1} pwl(0 {vdd*held*bit1} {tramp} {vdd*bit1})
vcode2 code_src2 0 dc {vdd*held*bit2} pwl(0 {vdd*held*bit2} {tramp} {vdd*bit2})
vcode3 code_src3 0 dc {vdd*held*bit3} pwl(0 {vdd*held*bit3} {tramp} {vdd*bit3})
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k

* enable low through the ramp, high at twake, low for 100 ns at tpulse
venable enable_src 0 dc {vdd*held} pwl(0 0 {twake} 0 {twake+tedge} {vdd} {tpulse} {vdd} {tpulse+tedge} 0
+ {trestart} 0 {trestart+tedge} {vdd})
renable enable_src enable 1k

* lo and rf off
rrf_p rf_p 0 50
rrf_n rf_n 0 50
.include lo_off.inc

.include if_loads.inc

.include sense_bias.inc

* The loop also has a zero-current solution, so the reference operating point is held at the designed state.
.nodeset v(xdut.xreference.vn)=0.65 v(xdut.xreference.vp)={vdd-1.2}

.control
option noinit

* currents read, names in the order of the probes
set names = ( supply core core_diode out_trim out_mixer out_buffer lna_p lna_n buffer_sink_p buffer_sink_n q_buffer_sink_p q_buffer_sink_n mixer_mirror gm_p gm_n q_gm_p q_gm_n )
set probes = ( vsupply#branch )
set probes = ( $probes @m.xsense_ref_core.msky130_fd_pr__nfet_01v8[id] @m.xsense_ref_diode.msky130_fd_pr__pfet_01v8[id] )
set probes = ( $probes @m.xsense_out_trim.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsense_out_mixer.msky130_fd_pr__nfet_01v8_lvt[id] )
set probes = ( $probes @m.xsense_out_buffer.msky130_fd_pr__pfet_01v8[id] )
set probes = ( $probes l.xdut.xlna.xls_p.l1#branch l.xdut.xlna.xls_n.l1#branch )
set probes = ( $probes @m.xsense_sink_i_p.msky130_fd_pr__nfet_01v8[id] @m.xsense_sink_i_n.msky130_fd_pr__nfet_01v8[id] )
set probes = ( $probes @m.xsense_sink_q_p.msky130_fd_pr__nfet_01v8[id] @m.xsense_sink_q_n.msky130_fd_pr__nfet_01v8[id] )
set probes = ( $probes @m.xsense_mixer_mirror.msky130_fd_pr__pfet_01v8[id] )
set probes = ( $probes v(xdut.xmixer_i.s_p) v(xdut.xmixer_i.s_n) v(xdut.xmixer_q.s_p) v(xdut.xmixer_q.s_n) )

* settled state, enable high
* The settled values come from this operating point, not from the end of the transient, so a part that
* never starts reads the whole window.
save $probes
op
set settled = $curplot

* one transient from zero supply
* Steps of 50 ns moved every settling time by under 0.04 us against steps of 10 ns.
alterparam held = 0
reset
save vdd enable $probes
tran 50n $&tstop 0 50n

* each current's error against the operating point, for the post script
let supply_current = vsupply#branch
set columns = ( vdd enable supply_current )
let index = 0
foreach name $names
  let index = index + 1
  set probe = $probes[$&index]
  let error_{$name} = $probe / {$settled}.$probe - 1
  set columns = ( $columns error_{$name} )
end
set wr_singlescale
set wr_vecnames
wrdata mode_change.txt $columns
.endc
.end
