* lna: input match, tanks, bias network and core
.include models/spiral.spice
.include models/bondwire.spice
.include models/pad.spice

.subckt lna rf_p rf_n out_p out_n cascode_bias gate_bias en_n vdd vss

* bond wires and pads
xlg_p rf_p pad_p bondwire inductance=2.9n  $ with the pad, steps the gate branch down to 50 ohms
xlg_n rf_n pad_n bondwire inductance=2.9n
xpad_p pad_p vss pad capacitance=200f
xpad_n pad_n vss pad capacitance=200f

* on-chip part of lg
* The bond wire alone left the input loop resonating on 0.66 pF, so the input ran at an effective ft near
* 3 GHz and the noise at slow and 85 C reached 6.9 dB. A gate spiral brings Ct down to about 0.4 pF.
xlgate_p pad_p chip_p spiral inductance=5n q=8  $ its loss costs about 0.15 in F - 1, the smaller ct saves 1.2
xlgate_n pad_n chip_n spiral inductance=5n q=8

* dc blocks
xcdc_p g_p chip_p sky130_fd_pr__cap_mim_m3_1 w=60 l=60  $ about 7 pF, a smaller one raises the gm the match needs, metal3 plate on the pad side
xcdc_n g_n chip_n sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* cex across each input device, then ls
xcex_p g_p s_p sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ about 0.2 pF, two thirds of ct, centres the match between ss_cold and ff_hot
xcex_n g_n s_n sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xls_p s_p vss spiral inductance=2.7n q=8  $ small against lg, so the channel noise share ls/(lg + ls) stays low
xls_n s_n vss spiral inductance=2.7n q=8

* bias
* The fixed part of the trim current drops across xshift from the cascode line to the input gate line,
* and the switched part joins below it, so the level shift holds over code. It sets the Vds of the
* input devices and their replica alike.
xshift cascode_bias gate_bias vss sky130_fd_pr__res_high_po w=0.69 l=23  $ 11.6 kohm, replica cascode keeps its margin at ff_hot, input pair at ss_cold
xrg_p gate_bias g_p vss sky130_fd_pr__res_high_po w=0.35 l=30  $ about 31 kohm, little noise at the gate
xrg_n gate_bias g_n vss sky130_fd_pr__res_high_po w=0.35 l=30
xbypass_gate gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, bias node quiet at rf
xbypass_cascode cascode_bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ rf ground for the cascode gates

* power-down pulls, the pair and its replica off under off cascodes
xpull_gate gate_bias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for less leakage into the bias line
xpull_cascode cascode_bias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xpull_gate

* tanks
xld_p vdd out_p spiral inductance=8n q=8  $ 8 nH so that mos capacitance, not the mixers' mim, sets most of the tank: 10 nH with both mixers moved the peak 80 MHz over corners
xld_n vdd out_n spiral inductance=8n q=8
xrd_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=12  $ 3.2 kohm at dc, rp near 630 ohms with the spiral and both mixers, loaded q near 5
xrd_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=12

xcore g_p g_n s_p s_n out_p out_n gate_bias cascode_bias vdd vss lna_core

* mim bottom plates
* The kit's mim model has no bottom plate. Each load is metal3 over substrate by the kit's magic extraction
* rules (12.37 aF/um2 and 40.99 aF/um) over the plate with 0.14 um of metal3 round the capacitor. Bottom
* plates on vss (xbypass_gate, xbypass_cascode) need none, and xcex is under 100 um2.
cbottom_cdc_p chip_p vss 55f
cbottom_cdc_n chip_n vss 55f

* wiring between lna_core and the passives
cw_route_pad_p pad_p vss 10f
cw_route_pad_n pad_n vss 10f
cw_route_chip_p chip_p vss 10f
cw_route_chip_n chip_n vss 10f
cw_route_g_p g_p vss 10f
cw_route_g_n g_n vss 10f
cw_route_s_p s_p vss 15f
cw_route_s_n s_n vss 15f
cw_route_d_p out_p vss 20f
cw_route_d_n out_n vss 20f
cw_route_gate_bias gate_bias vss 10f
cw_route_cascode cascode_bias vss 10f

.ends lna
