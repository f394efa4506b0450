* ecpadwear aged {{device}} against the kit's own device, at {{corner}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerMOShv.lib {{mos}}
.include {{netlist}}
.temp {{temperature}}
.options {{options}}

* full gate drive and 50 mV across the channel, one drain source per device
vgate g 0 {{gate}}
vsource s 0 {{source}}
vaged daged 0 {{drain}}
vshift dshift 0 {{drain}}
vratio dratio 0 {{drain}}
vfresh dfresh 0 {{drain}}
vroute droute 0 {{drain}}

* the instance from the aged netlist whole, with its dvth alone and with its mobility ratio
* alone, the kit's device at its size, and the kit's device that the delvto and factuo alters
* age one part at a time
xaged daged g s s {{aged}}
xshift dshift g s s {{shift}}
xratio dratio g s s {{ratio}}
xfresh dfresh g s s {{kit}}
xroute droute g s s {{kit}}
.end
