* ecpadwear c2p to pad delay and transition, {{cell}} at {{corner}}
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

* c2p_en held high, c2p ramps up and then down
ven c2p_en 0 {{vdd}}
vdata c2p 0 pwl(0 0 1n 0 1.1n {{vdd}})
cload pad 0 1p
xdut {{ports}} {{cell}}

.save c2p pad
.end
