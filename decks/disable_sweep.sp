* ecpadwear disable gate sweep, {{cell}} at {{corner}}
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

* the driver enabled, the pad held at the voltage it held under the pull, and both output gates
* forced from outside, so a sweep or a ramp of one gate gives the driver's current against that
* gate alone
ven c2p_en 0 {{vdd}}
vdata c2p 0 {{vdd}}
xdut {{ports}} {{cell}}
vsense padpin pad 0
vhold pad 0 0
vpgate xdut.pgate 0 dc 0 pwl(0 0 1 0)
vngate xdut.ngate 0 dc {{iovdd}} pwl(0 {{iovdd}} 1 {{iovdd}})

.save vsense#branch xdut.pgate xdut.ngate
.end
