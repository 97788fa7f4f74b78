* mixer core: transconductor pair, its sinks and the switching quad
.subckt mixer_core g_p g_n s_p s_n lo_p lo_n out_p out_n bias vss

* transconductors
xgm_p tail_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=16 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ gm/id near 16, l=0.25 so that gm follows the reference over corners
xgm_n tail_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=16 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ same as xgm_p

* sinks, 14 units of the bias diode each
xsink_p s_p bias vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=14 ad=10.15 as=10.15 pd=70.6 ps=70.6 $ 260 uA at low vds, vdsat near 0.15 V
xsink_n s_n bias vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.5 nf=14 ad=10.15 as=10.15 pd=70.6 ps=70.6 $ same as xsink_p

* switching quad
xsw_pp out_p lo_p tail_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ lvt lowers the lo common mode, room for its pmos source at 1.62 V
xsw_pn out_n lo_n tail_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsw_np out_n lo_p tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsw_nn out_p lo_n tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends mixer_core
