trim mirror in power-down, output current after en falls at the top code

.param code=15
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
.include register_pins.inc

* the reference's nfet mirror pulls the input current until en falls, then stops
iref iin 0 pwl(0 10u 10n 10u 11n 0)

xdut iin code0 code1 code2 code3 ifixed iswitched enable vdd 0 trim_mirror

* lna bias lines, moved to each end of their range below
vfixed ifixed 0 1.06
vswitched iswitched 0 0.67

.control
* En falls 10 ns in. A DC operating point would hide a bit left set: its pass switch lifts the unit gate
* towards vdd, but only as fast as subthreshold current charges it. So the current is the mean from 0.4 to
* 0.5 us after en falls.
set level = $&vdd_level
alter @venable[pwl] = [ 0 $level 10n $level 11n 0 ]
save vfixed#branch vswitched#branch
tran 1n 510n
meas tran fixed_low avg i(vfixed) from=410n to=510n
meas tran switched_low avg i(vswitched) from=410n to=510n
let off_low_na = 1e9 * (fixed_low + switched_low)
set off_low = $&off_low_na

alter vfixed dc = 1.23
alter vswitched dc = 0.78
tran 1n 510n
meas tran fixed_high avg i(vfixed) from=410n to=510n
meas tran switched_high avg i(vswitched) from=410n to=510n
let off_high_na = 1e9 * (fixed_high + switched_high)
let off_low_na = $off_low
print off_low_na off_high_na
let off_current_na = off_low_na
if off_high_na gt off_current_na
  let off_current_na = off_high_na
end
print off_current_na
.endc
.end
