* ecpadwear disabled pad leakage, {{cell}} at {{corner}}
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

* driver off with c2p low, the pad level set per operating point
vdata c2p 0 0
ven c2p_en 0 0
vhold pad 0 0
xdut {{ports}} {{cell}}

.save vhold#branch
.end
