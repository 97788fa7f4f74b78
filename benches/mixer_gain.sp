mixer and if buffer, conversion gain and headroom
.include ../circuits/mixer.spice

.param rf_amplitude=50m
.param lo_emf=0.3

* separate supplies so that each block's current, bias included, is read alone
vsupply_mixer vdd_mixer 0 {vdd}
vsupply_buffer vdd_buffer 0 {vdd}

xmix in_p in_n lo_p lo_n mix_p mix_n mix_bias vdd_mixer 0 mixer
xbuf mix_p mix_n if_p if_n buffer_bias vdd_buffer 0 if_buffer

* bias currents, standing in for the reference outputs
imix_bias vdd_mixer mix_bias 20u
ibuffer_bias vdd_buffer buffer_bias 20u

* tank stand-in, 900 ohms a side with its dc at vdd
vrf_p rf_src_p 0 dc {vdd} sin({vdd} {rf_amplitude} 2.40g 0 0 0)
vrf_n rf_src_n 0 dc {vdd} sin({vdd} {rf_amplitude} 2.40g 0 0 180)
rrf_p rf_src_p in_p 900
rrf_n rf_src_n in_n 900

* lo at 2.41 GHz, 300 mV a pin through 50 ohms
vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf} 2.41g 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 {lo_emf} 2.41g 0 0 180)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* if loads
cload_p if_p 0 2p
rload_p if_p 0 10k
cload_n if_n 0 2p
rload_n if_n 0 10k

.control
save vdd_mixer in_p in_n if_p if_n mix_p mix_n vsupply_mixer#branch vsupply_buffer#branch
save @m.xmix.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vds] @m.xmix.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmix.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vds] @m.xmix.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmix.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds] @m.xmix.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmix.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vds] @m.xmix.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmix.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmix.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmix.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmix.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmix.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmix.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmix.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmix.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vdsat]

op
let rl_drop_mv = 1e3 * (vdd_mixer - mix_p)
if (vdd_mixer - mix_n) > (vdd_mixer - mix_p)
  let rl_drop_mv = 1e3 * (vdd_mixer - mix_n)
end
let mixer_current_ma = -1e3 * vsupply_mixer#branch
let buffer_current_ma = -1e3 * vsupply_buffer#branch
let if_dc_v = (if_p + if_n) / 2
print rl_drop_mv mixer_current_ma buffer_current_ma if_dc_v

tran 4p 150n 0 4p

set wr_singlescale
set wr_vecnames
wrdata mixer_gain.txt v(in_p,in_n) v(if_p,if_n)

* least vds - vdsat of the core devices over the last 20 ns
let late = time >= 130n
let margin_xgm_p = 1e3 * vecmin((@m.xmix.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcore.xgm_p.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xgm_n = 1e3 * vecmin((@m.xmix.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcore.xgm_n.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xsink_p = 1e3 * vecmin((@m.xmix.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xsink_n = 1e3 * vecmin((@m.xmix.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcore.xsink_n.msky130_fd_pr__nfet_01v8[vdsat]) * late + 10 * (1 - late))
let margin_xsw_pp = 1e3 * vecmin((@m.xmix.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmix.xcore.xsw_pp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
let margin_xsw_pn = 1e3 * vecmin((@m.xmix.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmix.xcore.xsw_pn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
let margin_xsw_np = 1e3 * vecmin((@m.xmix.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmix.xcore.xsw_np.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
let margin_xsw_nn = 1e3 * vecmin((@m.xmix.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmix.xcore.xsw_nn.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * late + 10 * (1 - late))
print margin_xgm_p margin_xgm_n margin_xsink_p margin_xsink_n margin_xsw_pp margin_xsw_pn margin_xsw_np margin_xsw_nn
let sat_margin_mv = margin_xgm_p
foreach margin margin_xgm_n margin_xsink_p margin_xsink_n margin_xsw_pp margin_xsw_pn margin_xsw_np margin_xsw_nn
  if $margin < sat_margin_mv
    let sat_margin_mv = $margin
  end
end
print sat_margin_mv
.endc
.end
