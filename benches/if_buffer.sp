if buffer, gain change with supply and sink headroom

vsupply vdd 0 {vdd}
ven_n en_n 0 0

* mixer outputs, each an if source in series with the mixer's load, at vdd less its typical 0.27 V drop
xload_p vdd mix_p 0 sky130_fd_pr__res_high_po w=2.85 l=14.5
xload_n vdd mix_n 0 sky130_fd_pr__res_high_po w=2.85 l=14.5
vif_p in_p mix_p dc -0.27 ac 0.5
vif_n in_n mix_n dc -0.27 ac 0.5 180

* one buffer's half of the reference's 20 uA, from a unit of its pfet mirror
iref mirror 0 10u
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmirror_out ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

xdut in_p in_n if_i_p if_i_n ibias en_n vdd 0 if_buffer

.include if_loads.inc

* Each output can be held at a voltage through rforce, open until the sink
* current is read.
rforce_p if_i_p force_p 1e12
rforce_n if_i_n force_n 1e12
vforce_p force_p 0 0
vforce_n force_n 0 0

* Sense units at the sinks' drain and gate voltages, each one 10/2 finger as Magic extracts them, because
* the kit's corner shift of Vth scales with an instance's total width.
ecopy_out_p sense_p 0 if_i_p 0 1
ecopy_out_n sense_n 0 if_i_n 0 1
ecopy_bias sense_bias 0 ibias 0 1
xsense_p sense_p sense_bias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsense_n sense_n sense_bias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
* differential gain at 10 MHz at each end of the supply range
alter vsupply dc = 1.98
ac lin 1 10meg 10meg
let gain = db(v(if_i_p) - v(if_i_n))
set gain_high = $&gain
alter vsupply dc = 1.62
ac lin 1 10meg 10meg
let gain = db(v(if_i_p) - v(if_i_n))
set gain_low = $&gain

* sink headroom at 1.62 V, the mixer's load drop at its fast, 85 C level
alter vif_p dc = -0.32
alter vif_n dc = -0.32
op
let out_p = v(if_i_p)
let out_n = v(if_i_n)
let margin_p_mv = 1e3 * (@m.xsense_p.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_p.msky130_fd_pr__nfet_01v8[vdsat])
let margin_n_mv = 1e3 * (@m.xsense_n.msky130_fd_pr__nfet_01v8[vds] - @m.xsense_n.msky130_fd_pr__nfet_01v8[vdsat])
set out_p = $&out_p
set out_n = $&out_n
set margin_p_mv = $&margin_p_mv
set margin_n_mv = $&margin_n_mv

* Sink currents: each output held at its own level with its follower's gate
* at vss, so the holding source carries the sink and the 10 kohm load alone.
alter vif_p dc = -1.62
alter vif_n dc = -1.62
alter vforce_p dc = $out_p
alter vforce_n dc = $out_n
alter rforce_p = 1
alter rforce_n = 1
op
let sink_p_ua = 1e6 * (-i(vforce_p) - v(if_i_p) / 10k)
let sink_n_ua = 1e6 * (-i(vforce_n) - v(if_i_n) / 10k)

let gain_high_db = $gain_high
let gain_low_db = $gain_low
let gain_change_db = gain_high_db - gain_low_db
let out_p = $out_p
let out_n = $out_n
let margin_p_mv = $margin_p_mv
let margin_n_mv = $margin_n_mv
print gain_low_db gain_high_db gain_change_db
print out_p out_n sink_p_ua sink_n_ua margin_p_mv margin_n_mv

let sink_error_pct = 100 * abs(sink_p_ua / 80 - 1)
if abs(sink_n_ua / 80 - 1) > sink_error_pct / 100
  let sink_error_pct = 100 * abs(sink_n_ua / 80 - 1)
end
let sink_margin_mv = min(margin_p_mv, margin_n_mv)
print sink_error_pct sink_margin_mv
.endc
.end
