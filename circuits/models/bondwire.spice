* bond wire, lumped
.subckt bondwire a b params: inductance=2n q=30
l1 a mid {inductance}
r1 mid b {2*3.14159265*2.44e9*inductance/q}  ; series loss that gives q at 2.44 GHz
.ends bondwire
