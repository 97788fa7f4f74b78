reference, change of each output current from 1.62 to 1.98 V into its real loads

vsupply vdd 0 {vdd}

* receive mode: en at vdd, en_n at vss
xdut ib_trim ib_mixer ib_buffer vdd 0 vdd 0 reference

* trim mirror's input diode, five units of 8/4
xtrim1 trim_diode trim_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim2 trim_diode trim_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim3 trim_diode trim_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim4 trim_diode trim_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim5 trim_diode trim_diode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtrim trim_diode ib_trim 0

* mixer bias's pfet mirror input
xmixer mixer_diode mixer_diode vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=3 nf=8 ad=55.7 as=55.7 pd=385 ps=385
vmixer mixer_diode ib_mixer 0

* bias diodes of the i and q buffers on one line
xbuffer_i buffer_diode buffer_diode 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuffer_q buffer_diode buffer_diode 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vbuffer ib_buffer buffer_diode 0

.nodeset v(xdut.vn)=0.65 v(xdut.vp)={vdd-1.2}

.control
alter vsupply dc = 1.62
op
let trim = i(vtrim)
let mixer = i(vmixer)
let buffer = i(vbuffer)
set trim_low = $&trim
set mixer_low = $&mixer
set buffer_low = $&buffer

alter vsupply dc = 1.8
op
let trim_mid_ua = 1e6 * i(vtrim)
let mixer_mid_ua = 1e6 * i(vmixer)
let buffer_mid_ua = 1e6 * i(vbuffer)
print trim_mid_ua mixer_mid_ua buffer_mid_ua

alter vsupply dc = 1.98
op
let trim_low_ua = 1e6 * $trim_low
let mixer_low_ua = 1e6 * $mixer_low
let buffer_low_ua = 1e6 * $buffer_low
let trim_high_ua = 1e6 * i(vtrim)
let mixer_high_ua = 1e6 * i(vmixer)
let buffer_high_ua = 1e6 * i(vbuffer)
print trim_low_ua mixer_low_ua buffer_low_ua trim_high_ua mixer_high_ua buffer_high_ua

let trim_change_pct = 100 * (trim_high_ua / trim_low_ua - 1)
let mixer_change_pct = 100 * (mixer_high_ua / mixer_low_ua - 1)
let buffer_change_pct = 100 * (buffer_high_ua / buffer_low_ua - 1)
print trim_change_pct mixer_change_pct buffer_change_pct
let supply_change_pct = abs(trim_change_pct)
if abs(mixer_change_pct) > supply_change_pct
  let supply_change_pct = abs(mixer_change_pct)
end
if abs(buffer_change_pct) > supply_change_pct
  let supply_change_pct = abs(buffer_change_pct)
end
print supply_change_pct
.endc
.end
