* mixer core: transconductor pair and the switching quad
.subckt mixer_core g_p g_n s_p s_n lo_p lo_n out_p out_n vss

* transconductors
xgm_p tail_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=6.96 as=11.6 pd=51.48 ps=85.8 $ gm/id near 17 at 150 uA, small for a low gate load, l=0.25 so that gm follows the reference
xgm_n tail_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=10 ad=6.96 as=11.6 pd=51.48 ps=85.8 $ same as xgm_p

* switching quad
xsw_pp out_p lo_p tail_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=2.61 as=1.74 pd=19.74 ps=13.16 $ lvt lowers the lo common mode, small so that less rf is lost in the tail capacitance
xsw_pn out_n lo_n tail_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsw_np out_n lo_p tail_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsw_nn out_p lo_n tail_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16

.ends mixer_core
