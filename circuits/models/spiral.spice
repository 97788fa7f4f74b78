* spiral inductor, lumped
.subckt spiral a b params: inductance=15n q=8
l1 a mid {inductance}
r1 mid b {2*3.14159265*2.44e9*inductance/q}  ; series loss that gives q at 2.44 GHz
.ends spiral
