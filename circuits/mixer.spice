* mixer: coupling, bias, degeneration, loads and the core
.subckt mixer in_p in_n lo_p lo_n out_p out_n ibias vdd vss

* rf coupling and gate bias
xcc_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, 0.35 dB against the gate, so mim against mos corners move it little
xcc_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrg_p gate_bias g_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm
xrg_n gate_bias g_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* lo coupling and switch bias
xclo_p lo_p lo_gate_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF
xclo_n lo_n lo_gate_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrlo_p lo_bias lo_gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm
xrlo_n lo_bias lo_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* degeneration
xdegen s_p s_n vss sky130_fd_pr__res_high_po w=2.85 l=12.4 $ about 1.5 kohm, gm rdeg/2 near 1.9

* The source junctions shunt the degeneration at rf and raised the gain at slow corners. A gate-source
* capacitor sized to gm rdeg/2 times the source node capacitance cancels that, so gm rl holds over corners.
xcgs_p g_p s_p sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ about 48 fF, with cgs about gm rdeg/2 times the source node capacitance
xcgs_n g_n s_n sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* loads and their bypass
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=14.5 $ about 1.76 kohm, 0.27 V drop at typical, 0.32 V at ff_hot and 1.62 V
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=14.5
xbypass_p vdd out_p sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ about 650 fF, pole near 140 MHz
xbypass_n vdd out_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* sink bias
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ unit of the sinks, 20 uA
xdecouple_bias ibias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* current for the two replica stacks, 10 uA each
xpull mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ one unit, 20 uA
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ 2:1:1 with the sources, l=1 for matching
xsource_gate gate_bias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as xmirror
xsource_lo lo_bias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as xmirror

* transconductor replica sets the gate bias
xreplica_gm gate_bias gate_bias replica_source vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ density of xgm at 10 uA
xlevel_sink replica_source vss vss sky130_fd_pr__res_high_po w=0.35 l=37 $ 37 kohm, sink vds near 0.35 V, an i r that tracks the loads
xdecouple_gate gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* switch replica sets the lo common mode
xreplica_switch lo_bias lo_bias replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ density of a switch at the lo crossing
xlevel_tail replica_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=57 $ 57 kohm, tail 0.2 V above the sinks at the crossing
xdecouple_lo lo_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

xcore g_p g_n s_p s_n lo_gate_p lo_gate_n out_p out_n ibias vss mixer_core

* wiring inside mixer_core
cw_in_g_p g_p vss 3f
cw_in_g_n g_n vss 3f
cw_in_s_p s_p vss 5f
cw_in_s_n s_n vss 5f
cw_in_lo_p lo_gate_p vss 5f
cw_in_lo_n lo_gate_n vss 5f
cw_in_out_p out_p vss 5f
cw_in_out_n out_n vss 5f
cw_in_bias ibias vss 3f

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
cw_route_bias ibias vss 5f

.ends mixer
