* rf pad with its esd, lumped
.subckt pad a vss params: capacitance=200f
c1 a vss {capacitance}
.ends pad
