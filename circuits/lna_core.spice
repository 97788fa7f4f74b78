* lna core: input pair, cascodes, bias replica, tank capacitors
.subckt lna_core g_p g_n s_p s_n d_p d_n bias cascode vdd vss

* input devices
xin_p mid_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=26.88 as=33.6 pd=205.44 ps=256.8  $ 0.6 mA at gm/id near 17, l=0.15 has the lowest channel noise
xin_n mid_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=26.88 as=33.6 pd=205.44 ps=256.8  $ same as xin_p

* cascodes
xcas_p d_p cascode mid_p vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.72 as=8.96 pd=51.36 ps=68.48  $ a quarter of xin_p, small mid-node capacitance
xcas_n d_n cascode mid_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.72 as=8.96 pd=51.36 ps=68.48  $ same as xcas_p

* bias replica
* The replica is a twelfth of one half, with its cascode gate on the same line as xcas_p, so replica_mid
* sits near the Vds of mid_p. The mirror ratio then no longer follows vdd through DIBL of the short devices.
xreplica_in replica_mid bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.36 pd=17.12 ps=25.68  $ 1:12 with xin_p, same finger
xreplica_cascode bias cascode replica_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.24 as=2.24 pd=17.12 ps=17.12  $ three fingers of xcas_p at a third of its density, so its lower vgs offsets the main cascodes' dibl at 1.4 V more vds

* tank capacitors, gate on the drain, channel at vss
* these sit at vds=0 in inversion, so leave them out of any saturation margin check.
xtank_p vss d_p vss vss sky130_fd_pr__nfet_01v8 w=49.5 l=0.5 nf=22 ad=6.93 as=7.56 pd=55.66 ps=60.72  $ about 220 fF, with 8 nH and both mixers centres the tank at 2.44 GHz on the extracted core; moves under 1% over corners and against the mim corners, l=0.5 and short fingers keep its series resistance near 4 ohms
xtank_n vss d_n vss vss sky130_fd_pr__nfet_01v8 w=49.5 l=0.5 nf=22 ad=6.93 as=7.56 pd=55.66 ps=60.72  $ same as xtank_p

.ends lna_core
