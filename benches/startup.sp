start-up from supply ramps, then saturation margins with the lo running
.include ../circuits/frontend.spice

.param tramp=10u
.param lo_on=0
.param held=1
.param lo_emf=0.3

xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 vdd 0 frontend

* supply and the mid code's high bit ramp together
vsupply vdd 0 dc {vdd*held} pwl(0 {vdd*held} {tramp} {vdd})
vcode3 code_src3 0 dc {vdd*held} pwl(0 {vdd*held} {tramp} {vdd})
rcode3 code_src3 code3 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k

rrf_p rf_p 0 50
rrf_n rf_n 0 50

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf*lo_on} 2.41g 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 {lo_emf*lo_on} 2.41g 0 0 180)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

.include if_loads.inc

* The loop also has a zero-current solution, so the reference operating point is held at the designed state.
.nodeset v(xdut.xreference.vn)=0.65 v(xdut.xreference.vp)={vdd-1.2}

.control
option noinit
set reference = ( @m.xdut.xreference.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xreference.xmsu_pull1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xreference.xmsu_kick.msky130_fd_pr__nfet_01v8[id] )

* designed state
save $reference
op
let core = @m.xdut.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
set core_op = $&core

* Each ramp starts from zero: the transient's own operating point takes the sources' dc value, not the ramp's.
alterparam held = 0
reset
save $reference
tran 20n 30u 0 100n
let last = length(time) - 1
let core = @m.xdut.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
let pull = @m.xdut.xreference.xmsu_pull1.msky130_fd_pr__pfet_01v8[id]
let kick = @m.xdut.xreference.xmsu_kick.msky130_fd_pr__nfet_01v8[id]
let iref_ratio = core[last] / $core_op
let startup_current_na = 1e9 * (abs(pull[last]) + abs(kick[last]))
print iref_ratio startup_current_na
destroy all

alterparam tramp = 1m
reset
save $reference
tran 2u 3m 0 10u
let last = length(time) - 1
let core = @m.xdut.xreference.xm1.msky130_fd_pr__nfet_01v8[id]
let pull = @m.xdut.xreference.xmsu_pull1.msky130_fd_pr__pfet_01v8[id]
let kick = @m.xdut.xreference.xmsu_kick.msky130_fd_pr__nfet_01v8[id]
let iref_ratio = core[last] / $core_op
let startup_current_na = 1e9 * (abs(pull[last]) + abs(kick[last]))
print iref_ratio startup_current_na
destroy all

* lna and mixer devices with the lo running, least vds - vdsat over the last 10 ns
alterparam held = 1
alterparam lo_on = 1
reset
save @m.xdut.xlna.xcore.xin_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xcore.xin_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlna.xcore.xin_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xcore.xin_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlna.xcore.xcas_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xcore.xcas_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlna.xcore.xcas_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xcore.xcas_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlna.xcore.xreplica_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xcore.xreplica_in.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlna.xcore.xreplica_cascode.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlna.xcore.xreplica_cascode.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmixer.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmixer.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmixer.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmixer.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmixer.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmixer.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmixer.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmixer.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmixer.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 4p 30n 0 4p
let late = time >= 20n
let margin_xin_p = 1e3 * vecmin((@m.xdut.xlna.xcore.xin_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xcore.xin_p.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xin_n = 1e3 * vecmin((@m.xdut.xlna.xcore.xin_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xcore.xin_n.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xcas_p = 1e3 * vecmin((@m.xdut.xlna.xcore.xcas_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xcore.xcas_p.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xcas_n = 1e3 * vecmin((@m.xdut.xlna.xcore.xcas_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xcore.xcas_n.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xreplica_in = 1e3 * vecmin((@m.xdut.xlna.xcore.xreplica_in.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xcore.xreplica_in.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xreplica_cascode = 1e3 * vecmin((@m.xdut.xlna.xcore.xreplica_cascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlna.xcore.xreplica_cascode.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xgm_p = 1e3 * vecmin((@m.xdut.xmixer.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xgm_n = 1e3 * vecmin((@m.xdut.xmixer.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xsink_p = 1e3 * vecmin((@m.xdut.xmixer.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xsink_n = 1e3 * vecmin((@m.xdut.xmixer.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmixer.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xsw_pp = 1e3 * vecmin((@m.xdut.xmixer.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmixer.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
let margin_xsw_pn = 1e3 * vecmin((@m.xdut.xmixer.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmixer.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
let margin_xsw_np = 1e3 * vecmin((@m.xdut.xmixer.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmixer.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
let margin_xsw_nn = 1e3 * vecmin((@m.xdut.xmixer.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmixer.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
print margin_xin_p margin_xin_n margin_xcas_p margin_xcas_n margin_xreplica_in margin_xreplica_cascode margin_xgm_p margin_xgm_n margin_xsink_p margin_xsink_n margin_xsw_pp margin_xsw_pn margin_xsw_np margin_xsw_nn
let sat_margin_mv = 1e6
foreach margin margin_xin_p margin_xin_n margin_xcas_p margin_xcas_n margin_xreplica_in margin_xreplica_cascode margin_xgm_p margin_xgm_n margin_xsink_p margin_xsink_n margin_xsw_pp margin_xsw_pn margin_xsw_np margin_xsw_nn
  if $margin < sat_margin_mv
    let sat_margin_mv = $margin
  end
end
print sat_margin_mv
.endc
.end
