* trim code and enable pins from the register, at 0 or vdd through 1 kohm
vcode0 code_src0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code_src1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code_src2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code_src3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k
venable enable_src 0 {vdd}
renable enable_src enable 1k
