* pad whose buffer subckt is missing
.subckt pad_inverter vdd vss a
Xn a a vss vss sg13_lv_nmos l=0.13um w=1.0um
.ends pad_inverter

.subckt pad_top vdd vss a
Xinv vdd vss a pad_inverter
Xbuf vdd vss a pad_buffer
.ends pad_top
