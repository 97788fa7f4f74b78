* mixer bias: gate and lo common-mode lines from the replica stacks
.subckt mixer_bias ibias gate_bias lo_bias en en_n vdd vss

* current for the two replica stacks, 10 uA each
* The reference pulls 20 uA straight out of xmirror through a cascoded sink, so no nfet mirror here
* follows the supply.
xmirror ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=3 nf=8 ad=55.7 as=55.7 pd=385 ps=385 $ 2:1:1 with the sources, l=3 so that the replica currents hold over supply
xsource_gate gate_bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=3 nf=4 ad=27.8 as=27.8 pd=193 ps=193 $ same as xmirror
xsource_lo lo_bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=3 nf=4 ad=27.8 as=27.8 pd=193 ps=193 $ same as xmirror

* transconductor replica sets the gate bias
xreplica_gm gate_bias gate_bias replica_source vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ density of xgm at 10 uA
xlevel_sink replica_source vss vss sky130_fd_pr__res_high_po w=0.35 l=37 $ 37 kohm, sink vds near 0.35 V, an i r that tracks the loads

* switch replica sets the lo common mode
xreplica_switch lo_bias lo_bias replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ density of a switch at the lo crossing
xlevel_tail replica_tail tail_open vss sky130_fd_pr__res_high_po w=0.35 l=57 $ 57 kohm, tail 0.2 V above the sinks at the crossing
xopen_tail tail_open en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohms on, 3 mV under the tail resistor

* power-down pulls
* lo_bias goes to vdd, not vss: the idle mixer outputs sit at vdd, and with the switch gates at vss the
* running lo would put vdd plus its swing from drain to gate. The open tail saves the replica leg's current.
xpull_ibias ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the mirror off
xpull_gate gate_bias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for less leakage into the line
xpull_lo lo_bias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xpull_gate

.ends mixer_bias
