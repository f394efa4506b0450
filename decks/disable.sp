* ecpadwear c2p_en to pad disable, {{cell}} at {{corner}}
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

* c2p_en falls while the driver carries the pull current; chold keeps the pad voltage
* still during the edge, so vsense carries the driver's current and not the pad's own charge
ven c2p_en 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)
vdata c2p 0 {{vdd}}
xdut {{ports}} {{cell}}
vsense padpin pad 0
ipull pad 0 1m
chold pad 0 1u
cload pad 0 1p

.save {{save}}
.end
