* ecpadwear HBT cell static current per input state, {{cell}} at {{corner}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerRES.lib {{res}}
.lib cornerHBT.lib {{hbt}}
.include {{netlist}}
.temp {{temperature}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
iref vdd ib {{reference}}

* INPUTS
{{sources}}

xdut {{ports}} {{cell}}
.save {{save}}
.end
