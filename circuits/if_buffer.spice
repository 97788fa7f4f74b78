* if buffer: lvt source followers
.subckt if_buffer in_p in_n out_p out_n ibias vdd vss

* followers
* Each body sits on its source, in a p-well of its own over deep n-well. Without body effect the gain
* no longer moves with the output level, so with supply and corner.
xfollow_p vdd in_p out_p out_p sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ gm near 3.3 mS, l=0.25 for a gds under 0.1 mS
xfollow_n vdd in_n out_n out_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ same as xfollow_p

* sinks, 7 units of the diode each
xsink_p out_p ibias vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 nf=7 ad=20.3 as=20.3 pd=141 ps=141 $ 140 uA, the 10 kohm load draws the rest, l=2 so that the current holds as the output follows vdd
xsink_n out_n ibias vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 nf=7 ad=20.3 as=20.3 pd=141 ps=141 $ same as xsink_p

* bias diode
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, takes 20 uA
.ends if_buffer
