* ecpadwear disabled pad leakage through a series resistor, {{cell}} at {{corner}}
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

* driver off with c2p low; the pad starts at 0 V and charges to iovdd through rseries
vdata c2p 0 0
ven c2p_en 0 0
rseries iovdd pad {{resistance}}
xdut {{ports}} {{cell}}
.ic v(pad)=0

* edrop copies the drop across rseries, so the meas reads it without subtracting two rails
edrop drop 0 iovdd pad 1

.save pad drop
.end
