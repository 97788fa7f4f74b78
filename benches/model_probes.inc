* probes of the model bench
* Each is zero until a run sets it. A current source between the two halves of a differential node moves
* their difference and leaves their mean, so one swept source shifts a stage's input around its own bias.
.param steer=0 tank_drive=0
iprobe_lna xdut.xlna.g_p xdut.xlna.g_n dc 0
iprobe_mixer xdut.xmixer_i.g_p xdut.xmixer_i.g_n dc 0
iprobe_buffer xdut.mixer_i_p xdut.mixer_i_n dc 0
isteer xdut.xmixer_i.lo_gate_p xdut.xmixer_i.lo_gate_n dc {steer}
idrive_tank xdut.lna_p xdut.lna_n dc 0 sin(0 {tank_drive} 2.40g 0 0 0)
