* ecpadwear pin capacitance from small-signal AC over the swing, {{pin}} of {{cell}} at {{corner}}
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

* the DC level of vpin is stepped across the swing, one AC point per level
vpin {{pin}} 0 dc 0 ac 1
{{held}}
xdut {{ports}} {{cell}}

.save vpin#branch
.end
