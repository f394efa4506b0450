* ecpadwear HBT cell delay and transition, {{cell}} at {{corner}}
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
* each pair of steps sets a load and runs the input up, then down; a CML pair is driven by two complementary ramps
{{sources}}

* LOADS
{{loads}}

xdut {{ports}} {{cell}}
.save {{save}}
.end
