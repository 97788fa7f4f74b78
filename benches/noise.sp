lna noise figure at 2.44 GHz, mixer input as load
.include ../circuits/frontend.spice

.param code=8

xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 vdd 0 frontend
vsupply vdd 0 {vdd}

* noiseless 100 ohm differential source, so that inoise is the lna's own
vin rf_src_p rf_src_n dc 0 ac 1
rrf_p rf_src_p rf_p 50 noisy=0
rrf_n rf_src_n rf_n 50 noisy=0
rreturn rf_src_n 0 1meg noisy=0

rlo_p lo_p 0 50
rlo_n lo_n 0 50

vcode0 code_src0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code_src1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code_src2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code_src3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k

cload_p if_p 0 2p
rload_p if_p 0 10k
cload_n if_n 0 2p
rload_n if_n 0 10k

.control
noise v(xdut.lna_p, xdut.lna_n) vin lin 1 2.44g 2.44g
setplot noise1
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)
let nf_db = 10 * log10(factor)
print nf_db
.endc
.end
