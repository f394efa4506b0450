* pad netlist cut short inside its last subckt
.subckt pad_inverter vdd vss a
Xn a a vss vss sg13_lv_nmos l=0.13um w=1.0um
Xp a a vdd vdd sg13_lv_pmos l=0.13um w=2.0um
.ends pad_inverter

* pad_top

.subckt pad_top vdd vss a
Xinv vdd vss a pad_inverter
Xdiode a vss dantenna l=0.64um w=0.48um
