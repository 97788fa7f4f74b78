* mixer core: transconductor pair, its sinks and the switching quad
.subckt mixer_core g_p g_n s_p s_n lo_p lo_n out_p out_n bias vss

* transconductors
xgm_p tail_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ gm/id near 17 at 150 uA, small for a low gate load, l=0.25 so that gm follows the reference
xgm_n tail_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ same as xgm_p

* sinks, 8 units of the bias diode each
xsink_p s_p bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 150 uA at low vds, vdsat near 0.15 V
xsink_n s_n bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same as xsink_p

* switching quad
xsw_pp out_p lo_p tail_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ lvt lowers the lo common mode, small so that less rf is lost in the tail capacitance
xsw_pn out_n lo_n tail_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsw_np out_n lo_p tail_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsw_nn out_p lo_n tail_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6

.ends mixer_core
