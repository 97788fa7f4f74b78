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
xcex_p g_p s_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  $ 0.5 pF, zin near 55-17j ohms at 2.44 GHz, capacitive for the noise
xcex_n g_n s_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xls_p s_p vss spiral inductance=4.7n q=8  $ pin-referred gain s/(w ls) near +21 dB
xls_n s_n vss spiral inductance=4.7n q=8

* gate bias from the diode
xrg_p ibias g_p vss sky130_fd_pr__res_high_po w=0.35 l=30  $ about 31 kohm, little noise at the gate
xrg_n ibias g_n vss sky130_fd_pr__res_high_po w=0.35 l=30
xbypass ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, bias node quiet at rf

* tanks
xld_p vdd out_p spiral inductance=15n q=8
xld_n vdd out_n spiral inductance=15n q=8
xrd_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=8.9  $ 2.3 kohm, rp near 900 ohms with the spiral and load
xrd_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=8.9
xct_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35  $ 85 fF, centres the tank at 2.41 GHz, under 30% of its capacitance
xct_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35

xcore g_p g_n s_p s_n out_p out_n ibias vdd vss lna_core

* wiring inside lna_core
cw_in_g_p g_p vss 5f
cw_in_g_n g_n vss 5f
cw_in_s_p s_p vss 5f
cw_in_s_n s_n vss 5f
cw_in_d_p out_p vss 5f
cw_in_d_n out_n vss 5f
cw_in_bias ibias vss 3f

* wiring between lna_core and the passives
cw_route_pad_p pad_p vss 10f
cw_route_pad_n pad_n vss 10f
cw_route_g_p g_p vss 10f
cw_route_g_n g_n vss 10f
cw_route_s_p s_p vss 15f
cw_route_s_n s_n vss 15f
cw_route_d_p out_p vss 20f
cw_route_d_n out_n vss 20f
cw_route_bias ibias vss 10f

.ends lna
