.subckt pad_inverter vdd vss a
Xn a a vss vss sg13_lv_nmos l=0.13um w=1.0um
.ends pad_inverter

.subckt pad_top vdd vss a
Xinv vdd vss a pad_inverter
.ends pad_top

.subckt pad_inverter vdd vss a
Xp a a vdd vdd sg13_lv_pmos l=0.13um w=2.0um
.ends pad_inverter
