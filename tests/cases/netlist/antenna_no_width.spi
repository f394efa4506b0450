* gate diode with its width left out
.subckt pad_clamp iovss gate
XDGATE iovss gate dantenna l=0.64um
.ends pad_clamp
