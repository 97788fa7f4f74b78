* lna: input match, tanks, bias network and core
.include models/spiral.spice
.include models/bondwire.spice
.include models/pad.spice

.subckt lna rf_p rf_n out_p out_n ibias vdd vss

* bond wires and pads
xlg_p rf_p pad_p bondwire inductance=2.9n  $ with the pad, steps the gate branch down to 50 ohms
xlg_n rf_n pad_n bondwire inductance=2.9n
xpad_p pad_p vss pad capacitance=200f
xpad_n pad_n vss pad capacitance=200f

* dc blocks
xcdc_p pad_p g_p sky130_fd_pr__cap_mim_m3_1 w=60 l=60  $ about 7 pF, a smaller one raises the gm the match needs
xcdc_n pad_n g_n sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* cex across each input device, then ls
xcex_p g_p s_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.53 pF, a smaller one lowers the noise but fails s11 at ff_hot
xcex_n g_n s_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xls_p s_p vss spiral inductance=3.5n q=8  $ lowest noise that still meets s11 at every corner and code
xls_n s_n vss spiral inductance=3.5n q=8

* bias
* The trim current enters at the cascode line and drops across xshift to the input gate line, which sets
* the Vds of the input devices and their replica alike.
xshift ibias gate_bias vss sky130_fd_pr__res_high_po w=0.69 l=18  $ 9 kohm, input device vds near 0.4 V, trim units keep 0.38 V at ff_hot and 1.62 V
xrg_p gate_bias g_p vss sky130_fd_pr__res_high_po w=0.35 l=30  $ about 31 kohm, little noise at the gate
xrg_n gate_bias g_n vss sky130_fd_pr__res_high_po w=0.35 l=30
xbypass_gate gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, bias node quiet at rf
xbypass_cascode ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ rf ground for the cascode gates

* tanks
xld_p vdd out_p spiral inductance=10n q=8  $ loaded q near 4, the spiral takes half the loss so the resistor corners just offset gm
xld_n vdd out_n spiral inductance=10n q=8
xrd_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=5.5  $ 1.7 kohm, rp near 630 ohms with the spiral and mixer
xrd_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=5.5

xcore g_p g_n s_p s_n out_p out_n gate_bias ibias vdd vss lna_core

* wiring inside lna_core
cw_in_g_p g_p vss 5f
cw_in_g_n g_n vss 5f
cw_in_s_p s_p vss 5f
cw_in_s_n s_n vss 5f
cw_in_d_p out_p vss 5f
cw_in_d_n out_n vss 5f
cw_in_gate_bias gate_bias vss 3f
cw_in_cascode ibias vss 3f

* wiring between lna_core and the passives
cw_route_pad_p pad_p vss 10f
cw_route_pad_n pad_n vss 10f
cw_route_g_p g_p vss 10f
cw_route_g_n g_n vss 10f
cw_route_s_p s_p vss 15f
cw_route_s_n s_n vss 15f
cw_route_d_p out_p vss 20f
cw_route_d_n out_n vss 20f
cw_route_gate_bias gate_bias vss 10f
cw_route_cascode ibias vss 10f

.ends lna
