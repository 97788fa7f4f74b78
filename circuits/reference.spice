* beta-multiplier constant-gm reference
.subckt reference ib_trim ib_mixer ib_buffer en en_n vdd vss

* core
* LVT cascodes hold the nfet drains still. Without them the drains followed vdd, and channel-length modulation
* raised every output 4.5 to 11% from 1.62 to 1.98 V. A pfet cascode does not fit, since xm4 alone takes 1.3 V at ss_cold.
xm1 tail1 vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion at 10 uA (gm/id near 18), long for matching
xmc1 vn vcas tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt and wide for a low vgs, holds tail1 at 0.17 to 0.22 V
xm2a tail2 vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units of xm1, k = 4
xm2b tail2 vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c tail2 vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d tail2 vn rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc2 vp vcas tail2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 1.5 times xmc1 lifts tail2 over the rs drop and leaves xmc2 its margin under vp at -40 C
xm3 vcas vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a low vsg at 1.62 V, long for matching
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Both resistors are chains of one 1.41 x 4.85 um unit, drawn straight, side by side and alike. Each res_high_po
* instance carries its own head resistance, so only a chain of equal units keeps xrcas over xr at 7/4 = 1.75 exactly,
* heads included, and simulates as drawn.
xr1 rs rs_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.85 $ 4 units, 5.5 kohm, 10 uA at typical
xr2 rs_1 rs_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xr3 rs_2 rs_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xr4 rs_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xrcas1 vcas vcas_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.85 $ 7 units, cascode line 78 to 118 mV above vn, the most where vdsat is largest (fast, hot)
xrcas2 vcas_1 vcas_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xrcas3 vcas_2 vcas_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xrcas4 vcas_3 vcas_4 vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xrcas5 vcas_4 vcas_5 vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xrcas6 vcas_5 vcas_6 vss sky130_fd_pr__res_high_po w=1.41 l=4.85
xrcas7 vcas_6 vn vss sky130_fd_pr__res_high_po w=1.41 l=4.85

* start-up
* While vn is low the pull-up lifts the kick gate and the kick pulls vp down. Once the core runs,
* the sense device holds the kick gate at vss, and the pull-up, whose gate sits on vn, draws nearly nothing.
xmsu_enable pull_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-up in power-down, long for less leakage
xmsu_pull1 pull1 vn pull_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three long devices in series keep it weak
xmsu_pull2 pull2 vn pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu_pull3 kick vn pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu_sense kick vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks about 2 uA, ten times the pull-up
xmsu_kick vp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vp low until vn rises

* outputs
xmo_trim tail3 vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xm1, 10 uA
xmc3 ib_trim vcas tail3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xmc1, so xmo_trim sits at the vds of xm1
xmo_mixer1 tail4 vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two units of xm1, 20 uA pulled from the mixer's pfet mirror
xmo_mixer2 tail4 vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc4 ib_mixer vcas tail4 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two units of xmc1
xmo_buffer1 ib_buffer vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two units of xm4, 20 uA
xmo_buffer2 ib_buffer vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* power-down pulls
* vn and the kick gate go to vss and vp to vdd, so the core sits in its zero-current state. On release
* the start-up finds vn low and kicks.
xpull_vn vn en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges the 2.6 pF on vn in about 10 ns
xpull_kick kick en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_vp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends reference
