* ecpadwear level shifter {{shifter}} of {{cell}} alone, at {{corner}}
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

* the input ramps up and down; the output drives the gates it drives in the pad, each with
* drain and source on its bulk
vin in 0 pwl(0 0 1n 0)
xshift {{nodes}} {{subckt}}
{{load}}

.save in out
.end
