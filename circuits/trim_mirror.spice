* 4-bit binary-weighted trim mirror for the lna bias
.subckt trim_mirror iin code0 code1 code2 code3 ifixed iswitched en vdd vss

* input diode, 5 units at 2 uA each
xin1 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, wide for a low vsg at 1.62 V, long for matching
xin2 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin3 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin4 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin5 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed units, through the lna level shift
xbase1 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase2 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase3 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase4 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase5 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase6 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase7 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase8 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase9 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase10 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase11 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase12 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase13 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase14 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase15 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase16 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase17 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase18 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase19 ifixed iin vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switched units, gates on their own bit line, straight to the lna gate line
xbit0u1 iswitched gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit1u1 iswitched gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit1u2 iswitched gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit2u1 iswitched gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit2u2 iswitched gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit2u3 iswitched gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit2u4 iswitched gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u1 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u2 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u3 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u4 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u5 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u6 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u7 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit3u8 iswitched gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* array end dummies
xdummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code buffers
* Each bit's first gate is a nand with en, so in power-down every bit reads 0 and the pull-ups hold
* every unit gate at vdd. A unit whose bit stayed 1 would get its gate through the nfet pass gate only, which
* lifts it past vdd - Vtn by subthreshold current alone, so the unit conducts for microseconds after entry.
xnand0_code_n code_n0 code0 stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02 $ minimum size, static levels
xnand0_enable_n stack0 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xnand0_code_p code_n0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.504 pd=1.44 ps=2.88
xnand0_enable_p code_n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xbuf0n on0 code_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02
xbuf0p on0 code_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.504 as=0.252 pd=2.88 ps=1.44
xnand1_code_n code_n1 code1 stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02
xnand1_enable_n stack1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xnand1_code_p code_n1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.504 pd=1.44 ps=2.88
xnand1_enable_p code_n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xbuf1n on1 code_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02
xbuf1p on1 code_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.504 as=0.252 pd=2.88 ps=1.44
xnand2_code_n code_n2 code2 stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02
xnand2_enable_n stack2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xnand2_code_p code_n2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.504 pd=1.44 ps=2.88
xnand2_enable_p code_n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xbuf2n on2 code_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02
xbuf2p on2 code_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.504 as=0.252 pd=2.88 ps=1.44
xnand3_code_n code_n3 code3 stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02
xnand3_enable_n stack3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.02 ps=1.02
xnand3_code_p code_n3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.504 pd=1.44 ps=2.88
xnand3_enable_p code_n3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=1.44 ps=1.44
xbuf3n on3 code_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.126 pd=2.04 ps=1.02
xbuf3p on3 code_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.504 as=0.252 pd=2.88 ps=1.44

* gate switches
* The bits switch the unit gates rather than a series device. No switch drop enters the output
* current, and the units keep their whole Vds for the lna bias node.
xpass0 gate0 on0 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ carries no dc, minimum size
xoff0 gate0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ longer for low leakage into the bit line
xpass1 gate1 on1 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.252 pd=2.04 ps=2.04
xoff1 gate1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xpass2 gate2 on2 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.252 pd=2.04 ps=2.04
xoff2 gate2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
xpass3 gate3 on3 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.252 as=0.252 pd=2.04 ps=2.04
xoff3 gate3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* power-down pull
xpull_iin iin en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ input diode and every fixed unit off

.ends trim_mirror
