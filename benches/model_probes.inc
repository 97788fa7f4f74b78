* probes of the model bench
* Each is zero, open or negligible until a run sets it. A current source between the two halves of a
* differential node moves their difference and leaves their mean, so one swept source shifts a stage's input
* around its own bias.
.param steer=0 tank_drive=0 tank_tone=0 tone_emf=0 drive_ohms=1e12 hold_farads=1e-18
iprobe_lna xdut.xlna.g_p xdut.xlna.g_n dc 0
iprobe_buffer xdut.mixer_i_p xdut.mixer_i_n dc 0
isteer xdut.xmixer_i.lo_gate_p xdut.xmixer_i.lo_gate_n dc {steer}
idrive_tank xdut.lna_p xdut.lna_n dc 0 sin(0 {tank_drive} 2.40g 0 0 0)
idrive_tank_tone xdut.lna_p xdut.lna_n dc 0 sin(0 {tank_tone} 2.395g 0 0 0)

* second tone at 2.395 GHz for the two-tone run
* A current of emf/50 into each pin adds that emf in series with the pin's 50 ohm source, so the chain's own
* 2.40 GHz source stays in place and the emf can be read at tone_emf.
vtone tone_emf 0 dc 0 sin(0 {tone_emf} 2.395g 0 0 0)
gtone_p 0 rf_p tone_emf 0 0.02
gtone_n rf_n 0 tone_emf 0 0.02

* staircase at the i mixer's transconductor gates, with the lo running
* The gates sit on 20 kohm and 1.8 pF, so a current probe settles in about 40 ns. A Thevenin drive at the
* bias line's own level plus or minus half the offset settles in about a nanosecond through a few hundred
* ohms, and is open at 1e12 ohms in every other run. The bench's deck holds the offset as vstair, from node
* stair to ground.
bdrive_p drive_p 0 v = v(xdut.mixer_gate) + v(stair) / 2
bdrive_n drive_n 0 v = v(xdut.mixer_gate) - v(stair) / 2
rdrive_p drive_p xdut.xmixer_i.g_p {drive_ohms}
rdrive_n drive_n xdut.xmixer_i.g_n {drive_ohms}

* The outputs carry a 650 fF bypass, so the quad's current at the lo is read through a hold capacitor that
* takes nearly all of it and holds each output at its bias (10 nF in the staircase run, 1 aF otherwise).
vread_p xdut.mixer_i_p hold_p dc 0
vread_n xdut.mixer_i_n hold_n dc 0
chold_p hold_p 0 {hold_farads}
chold_n hold_n 0 {hold_farads}
