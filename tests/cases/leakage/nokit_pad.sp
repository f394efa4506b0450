* a disabled pad by hand: 30 Mohm to iovss and 60 Mohm to iovdd, with 0.2 pF
.subckt nokit_pad vss vdd iovss iovdd c2p c2p_en pad
rdown pad iovss 30meg
rup pad iovdd 60meg
cpad pad iovss 0.2p
.ends nokit_pad

* the same pad with 100 pF, fifty times the capacitance bound of the route
.subckt nokit_slow_pad vss vdd iovss iovdd c2p c2p_en pad
rdown pad iovss 30meg
rup pad iovdd 60meg
cpad pad iovss 100p
.ends nokit_slow_pad

* 3.3 pA at 3.3 V, below what the route can confirm
.subckt nokit_tight_pad vss vdd iovss iovdd c2p c2p_en pad
rdown pad iovss 1e12
cpad pad iovss 0.2p
.ends nokit_tight_pad
