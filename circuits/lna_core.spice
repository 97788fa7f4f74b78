* lna core: input pair, cascodes, bias diode, tank capacitors
.subckt lna_core g_p g_n s_p s_n d_p d_n bias vdd vss

* input devices
xin_p mid_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=41.8 as=41.8 pd=288.6 ps=288.6  $ 0.52 mA at gm/id near 17, l=0.15 has the lowest channel noise
xin_n mid_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=41.8 as=41.8 pd=288.6 ps=288.6  $ same as xin_p

* cascodes, gates at vdd
xcas_p d_p vdd mid_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6  $ small mid-node capacitance, vds margin at 1.62 V
xcas_n d_n vdd mid_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6  $ same as xcas_p

* bias diode
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 1:9, because dibl at the input devices' higher vds adds 10%

* tank capacitors, gate on the drain, channel at vss
* these sit at vds=0 in inversion, so leave them out of any saturation margin check.
xtank_p vss d_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ about 90 fF in inversion, keeps the mim share of the tank under 40%
xtank_n vss d_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ same as xtank_p

.ends lna_core
