* resistor whose substrate node has no iovss port to go to
.subckt pad_resistor a b vss
XR a b sub! rppd l=2.0um w=1.0um
.ends pad_resistor

.subckt pad_top a b vss
Xres a b vss pad_resistor
.ends pad_top
