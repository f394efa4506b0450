* ecpadwear HBT cell operating point, {{cell}} at {{corner}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerRES.lib {{res}}
.lib cornerHBT.lib {{hbt}}
{{include}}
.temp {{temperature}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vdrive a 0 {{vdd}}

iref vdd ib {{reference}}
xdut {{ports}} {{cell}}
.end
