* ecpadwear pad ring loop paths at {{corner}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerMOShv.lib {{mos}}
.lib cornerRES.lib {{res}}
.include {{stdcells}}
.include {{netlist}}
.temp {{temperature}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
viovdd iovdd 0 {{iovdd}}
viovss iovss 0 0

* the flops start reset; each path sets the clock and their inputs by alter
vreset reset_n 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vclk clk 0 pwl(0 0 1n 0)
vdata data_in 0 pwl(0 0 1n 0)
venable enable_in 0 pwl(0 0 1n 0)

* the board net starts at the rail the path leaves, where the pad is high-impedance
cboard board 0 {{board}}
.ic v(board)={{board_start}}

{{instances}}
.save clk c2p c2p_en board p2c d
.end
