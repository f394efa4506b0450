* ecpadwear pad to p2c cross-check by ngspice meas, {{cell}} at {{corner}}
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

* the driver is off, and the pad makes one edge from the rail where it starts
vdata c2p 0 0
ven c2p_en 0 0
vpad pad 0 pwl(0 {{start}} 1n {{start}} 1.1n {{end}})
cload p2c 0 24f
xdut {{ports}} {{cell}}

.save pad p2c
.end
