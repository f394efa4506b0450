* small pad for the rewrite tests
.subckt pad_inverter vdd vss a
Xn a a vss vss sg13_lv_nmos l=0.13um w=1.0um
.ends pad_inverter

.subckt unused_cell a
Xn a a a a sg13_lv_nmos l=0.13um w=1.0um
.ends unused_cell

.subckt pad_top vdd vss a
Xinv vdd vss a pad_inverter
Xdiode a vss dantenna l=0.64um w=0.48um
XDP a vdd DPANTENNA
+ l=0.64um w=4.98um
.ends pad_top
