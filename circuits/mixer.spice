* mixer: coupling, bias, degeneration, loads and the core

.subckt mixer in_p in_n lo_p lo_n out_p out_n gate_bias lo_bias vdd vss

* rf coupling and gate bias
xcc_p g_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, 0.35 dB against the gate, so mim against mos corners move it little, metal3 plate on the tank
xcc_n g_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrg_p gate_bias g_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm
xrg_n gate_bias g_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* lo coupling and switch bias
xclo_p lo_gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF, metal3 plate on the pin
xclo_n lo_gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrlo_p lo_bias lo_gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm
xrlo_n lo_bias lo_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* degeneration
xdegen s_p s_n vss sky130_fd_pr__res_high_po w=2.85 l=21.1 $ about 2.55 kohm, with the sinks about 840 ohms a side, gm rdeg near 2.1

* The source junctions shunt the degeneration at rf and raised the gain at slow corners. A gate-source
* capacitor sized to gm rdeg/2 times the source node capacitance cancels that, so gm rl holds over corners.
xcgs_p g_p s_p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ about 54 fF, with cgs about gm rdeg/2 times the source node capacitance
xcgs_n g_n s_n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* loads and their bypass
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=14.5 $ about 1.76 kohm, 0.27 V drop at typical, 0.32 V at ff_hot and 1.62 V
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=14.5
xbypass_p out_p vdd sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ about 650 fF, pole near 140 MHz, metal3 plate on vdd
xbypass_n out_n vdd sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* sinks
* Resistors in place of current sinks, each a fifteenth of xlevel_sink, so that the transconductor current is
* fifteen times the replica's. A resistor injects about a quarter of a mos sink's noise into the tank.
xsink_p s_p vss vss sky130_fd_pr__res_high_po w=2.85 l=20.4 $ about 2.47 kohm, 150 uA
xsink_n s_n vss vss sky130_fd_pr__res_high_po w=2.85 l=20.4

xcore g_p g_n s_p s_n lo_gate_p lo_gate_n out_p out_n vss mixer_core

* mim bottom plates
* Metal3 over substrate by the kit's magic extraction rules (12.37 aF/um2 and 40.99 aF/um), plate plus
* 0.14 um. The bypass and decoupling plates sit on vdd or vss and need none.
cbottom_cc_p in_p vss 16f
cbottom_cc_n in_n vss 16f
cbottom_clo_p lo_p vss 5f
cbottom_clo_n lo_n vss 5f

* wiring between mixer_core and the passives
cw_route_in_p in_p vss 5f
cw_route_in_n in_n vss 5f
cw_route_g_p g_p vss 5f
cw_route_g_n g_n vss 5f
cw_route_s_p s_p vss 5f
cw_route_s_n s_n vss 5f
cw_route_lo_p lo_p vss 5f
cw_route_lo_n lo_n vss 5f
cw_route_lo_gate_p lo_gate_p vss 5f
cw_route_lo_gate_n lo_gate_n vss 5f
cw_route_out_p out_p vss 10f
cw_route_out_n out_n vss 10f
cw_route_gate_bias gate_bias vss 5f
cw_route_lo_bias lo_bias vss 5f

.ends mixer
