* if buffer: lvt source followers
.subckt if_buffer in_p in_n out_p out_n ibias en_n vdd vss

* followers
* Each body sits on its source, in a p-well of its own over deep n-well. Without body effect the gain
* no longer moves with the output level, so with supply and corner.
* Two 20 um fingers each, drain in the middle: Magic extracts one device a finger, and the gate's resistance
* is harmless at 10 MHz.
xfollow_p drain_p in_p out_p out_p sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ gm near 3.0 mS at 172 uA (80 uA sink, 91 uA load), l=0.25 for a gds under 0.1 mS
xfollow_n drain_n in_n out_n out_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ same as xfollow_p

* drain switches
* In power-down the follower's gate sits at vdd on the mixer's idle load, so the switch is sized for its
* leakage into the 10 kohm load at fast, 85 C first. At L = 0.35 it leaks nothing measurable, where 40/0.15
* let 1.2 uA a side through. Its width then follows the supply term: 10 um of switch added 0.017 dB to it.
xdrain_p drain_p en_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ about 30 mV at 172 uA, two fingers since the gate is static
xdrain_n drain_n en_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ same as xdrain_p

* sinks, 8 units of the diode each
* Drawn as eight 10/2 units interleaved with the other side's about the diode, which netgen merges into one device.
xsink_p out_p ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ 80 uA, the 10 kohm load draws the rest, l=2 so that the current holds as the output follows vdd
xsink_n out_n ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ same as xsink_p

* bias diode
* The i and q buffers' diodes sit on one bias line, so each takes half of the reference's 20 uA.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, takes 10 uA
xpull_bias ibias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down, sinks off
.ends if_buffer
