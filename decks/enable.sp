* ecpadwear c2p_en to pad enable, {{cell}} at {{corner}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerMOShv.lib {{mos}}
.lib cornerRES.lib {{res}}
.include {{netlist}}
.temp {{temperature}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
viovdd iovdd 0 {{iovdd}}
viovss iovss 0 0

* c2p_en rises with c2p high (Z to 1) or low (Z to 0)
ven c2p_en 0 pwl(0 0 1n 0 1.1n {{vdd}})
vdata c2p 0 {{data}}
cload pad 0 1p
xdut {{ports}} {{cell}}

* the floating pad starts at the other rail
.ic v(pad)={{pad_start}}

.save c2p_en pad
.end
