* if buffer: lvt source followers
.subckt if_buffer in_p in_n out_p out_n ibias vdd vss

* followers
* Each body sits on its source, in a p-well of its own over deep n-well. Without body effect the gain
* no longer moves with the output level, so with supply and corner.
xfollow_p vdd in_p out_p out_p sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ gm near 3.3 mS, l=0.25 for a gds under 0.1 mS
xfollow_n vdd in_n out_n out_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ same as xfollow_p

* sinks, 7 units of the diode each
xsink_p out_p ibias vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.5 nf=7 ad=5.08 as=5.08 pd=35.6 ps=35.6 $ 140 uA, the 10 kohm load draws the rest
xsink_n out_n ibias vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.5 nf=7 ad=5.08 as=5.08 pd=35.6 ps=35.6 $ same as xsink_p

* bias diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ unit, takes 20 uA
.ends if_buffer
