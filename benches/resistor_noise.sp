thermal noise of a res_high_po resistor against an ideal resistor of the same value

ipoly 0 poly dc 1u ac 1
xres poly 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
iideal 0 ideal dc 1u ac 1
rideal ideal 0 10k

.control
op
let resistance_kohm = v(poly) / 1u / 1e3
print resistance_kohm
let ohms = v(poly) / 1u
alter rideal = $&ohms

noise v(poly) ipoly lin 1 1meg 1meg
let density = onoise_spectrum
set poly_noise = $&density
destroy all

noise v(ideal) iideal lin 1 1meg 1meg
let noise_ratio = ($poly_noise / onoise_spectrum)^2
print noise_ratio
.endc
.end
