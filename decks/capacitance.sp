* ecpadwear pin capacitance by charge over swing, {{pin}} of {{cell}} at {{corner}}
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

* the measured pin ramps up and then down, the other pins are held
vpin {{pin}} 0 pwl(0 0 1n 0 1.1n {{swing}})
{{held}}
xdut {{ports}} {{cell}}

.save {{pin}} vpin#branch
.end
