* beta-multiplier constant-gm reference
.subckt reference ib_trim ib_mixer ib_buffer vdd vss

* core
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion at 10 uA (gm/id near 18), long for matching
xm2a vp vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units of xm1, k = 4
xm2b vp vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c vp vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d vp vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a low vsg at 1.62 V, long for matching
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr rs vss vss sky130_fd_pr__res_high_po w=1.41 l=23 $ 5.6 kohm, 10 uA at typical

* start-up
* While vn is low the pull-up lifts the kick gate and the kick pulls vp down. Once the core runs,
* the sense device holds the kick gate at vss, and the pull-up, whose gate sits on vn, draws nearly nothing.
xmsu_pull1 pull1 vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three long devices in series keep it weak
xmsu_pull2 pull2 vn pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu_pull3 kick vn pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu_sense kick vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks about 2 uA, ten times the pull-up
xmsu_kick vp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vp low until vn rises

* outputs
xmo_trim ib_trim vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xm1, 10 uA
xmo_mixer1 ib_mixer vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two units of xm4, 20 uA
xmo_mixer2 ib_mixer vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo_buffer1 ib_buffer vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two units of xm4, 20 uA
xmo_buffer2 ib_buffer vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends reference
