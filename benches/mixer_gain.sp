mixer and if buffer, conversion gain and load drop
.include ../circuits/mixer.spice

.param rf_amplitude=50m
.param lo_emf=0.3

* separate supplies so that each block's current, bias included, is read alone
vsupply_mixer vdd_mixer 0 {vdd}
vsupply_buffer vdd_buffer 0 {vdd}

xmix_bias mix_bias gate_bias lo_bias vdd_mixer 0 vdd_mixer 0 mixer_bias
xdecouple_gate gate_bias 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_lo lo_bias 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmix in_p in_n lo_p lo_n mix_p mix_n gate_bias lo_bias vdd_mixer 0 mixer
xbuf mix_p mix_n if_p if_n buffer_bias 0 vdd_buffer 0 if_buffer

* bias currents, standing in for the reference outputs (the mixer's is pulled from its pfet mirror, the
* buffer's is its half of the line that the i and q buffers share)
imix_bias mix_bias 0 20u
ibuffer_bias vdd_buffer buffer_bias 10u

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

op
let rl_drop_mv = 1e3 * (vdd_mixer - mix_p)
if (vdd_mixer - mix_n) gt (vdd_mixer - mix_p)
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

.endc
.end
