* ecpadwear pin capacitance from a small sine on the pin's DC level, {{pin}} of {{cell}} at {{corner}}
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

* the sine starts at time 0 from the DC operating point
vpin {{pin}} 0 dc {{level}} sin({{level}} {{amplitude}} {{frequency}})
{{held}}
xdut {{ports}} {{cell}}

.save vpin#branch
.end
