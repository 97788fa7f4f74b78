trim mirror, output current over input current

.param code=8

vsupply vdd 0 {vdd}
.include register_pins.inc

* the reference's nfet mirror pulls the input current
iref iin 0 10u

xdut iin code0 code1 code2 code3 ifixed iswitched enable vdd 0 trim_mirror

* lna bias lines, moved to each end of their range below
vfixed ifixed 0 1.06
vswitched iswitched 0 0.67

* ideal ratio, read back as a voltage
videal ideal 0 {(19 + code) / 5}

.control
op
let ideal = v(ideal)
let error_low_pct = 100 * ((i(vfixed) + i(vswitched)) / 10u / ideal - 1)
set error_low = $&error_low_pct

alter vfixed dc = 1.23
alter vswitched dc = 0.78
op
let ideal = v(ideal)
let error_high_pct = 100 * ((i(vfixed) + i(vswitched)) / 10u / ideal - 1)
let error_low_pct = $error_low

print error_low_pct error_high_pct
let ratio_error_pct = abs(error_low_pct)
if abs(error_high_pct) gt ratio_error_pct
  let ratio_error_pct = abs(error_high_pct)
end
print ratio_error_pct
.endc
.end
