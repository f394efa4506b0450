* ecpadwear pad function and three-state check, {{cell}} at {{corner}}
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

* c2p, c2p_en and the far end of a 10 kohm pull on pad are set per operating point
vdata c2p 0 0
ven c2p_en 0 0
vpull pull 0 0
rpull pad pull 10k
xdut {{ports}} {{cell}}

.save {{saved}}
.end
