* if buffer: lvt source followers
.subckt if_buffer in_p in_n out_p out_n ibias vdd vss

* followers, body at vss
xfollow_p vdd in_p out_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ gm near 3 mS, well above 1/10 kohm
xfollow_n vdd in_n out_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same as xfollow_p

* sinks, 5 units of the diode each
xsink_p out_p ibias vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=5 ad=3.63 as=3.63 pd=25.6 ps=25.6 $ 100 uA, the 10 kohm load draws the rest
xsink_n out_n ibias vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=5 ad=3.63 as=3.63 pd=25.6 ps=25.6 $ same as xsink_p

* bias diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ unit, takes 20 uA
.ends if_buffer
