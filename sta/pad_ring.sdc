# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# BOARD
# the board net's own capacitance, beside the two pad pins on it (pF)
set_load 1.5 [get_ports board]

# DRIVER OFF
# the InOut pad only receives; its tie cell holds c2p and c2p_en low
set_case_analysis 0 [get_pins receiver/c2p_en]
set_case_analysis 0 [get_pins receiver/c2p]

# CORE INPUTS
set_input_delay 0 -clock clk [get_ports {reset_n data_in enable_in}]
set_input_transition 0.1 [get_ports {reset_n data_in enable_in}]
