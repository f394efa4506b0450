* ecpadwear HBT cell input capacitance by small signal, {{cell}} pin {{pin}} at {{corner}}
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
* the pin under test and, for a CML pair, its complement moving the other way in AC too
{{sources}}

* LOADS
{{loads}}

xdut {{ports}} {{cell}}
.save vpin#branch
.end
