lna gain, match and noise from the pins to the tanks
.include ../circuits/lna.spice

.param code=8
.param ibias_nominal=54u

vsupply vdd 0 {vdd}
ibias 0 ibias {ibias_nominal*(19+code)/27}

* 100 ohm differential source, noiseless so that .noise gives the noise figure directly
vemf emf_p emf_n dc 0 ac 1
rsource_p emf_p rf_p 50 noisy=0
rsource_n emf_n rf_n 50 noisy=0
rfloat emf_n 0 1g noisy=0

xdut rf_p rf_n out_p out_n ibias vdd 0 lna

* mixer input stand-in
cload_p out_p 0 60f
cload_n out_n 0 60f
rload_p out_p vdd 20k
rload_n out_n vdd 20k

* test current into the tanks, off except for the tank run
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0

.control
op
let lna_current_ma = -i(vsupply) * 1e3
print lna_current_ma

* gain and match
ac lin 161 2.0g 2.8g
let vpin = v(rf_p) - v(rf_n)
let gain = db((v(out_p) - v(out_n)) / vpin)
let s11 = db(2 * vpin - 1)
meas ac gain_db find gain at=2.40g
meas ac s11_db max s11 from=2.40g to=2.48g

* tank centre with its load, driven from the drains
alter vemf ac = 0
alter iprobe_p ac = 0.5
alter iprobe_n ac = -0.5
ac lin 401 2.0g 2.8g
let ztank = mag(v(out_p) - v(out_n))
let at_peak = real(frequency) * (ztank ge vecmax(ztank))
let tank_peak_ghz = vecmax(at_peak) / 1e9
print tank_peak_ghz

* noise figure
alter vemf ac = 1
alter iprobe_p ac = 0
alter iprobe_n ac = 0
noise v(out_p, out_n) vemf lin 1 2.44g 2.44g
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
print nf_db
.endc

.end
