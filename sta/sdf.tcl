# ENVIRONMENT
# ECPADWEAR_STDCELLS  the kit's sg13g2_stdcell Liberty of the corner
# ECPADWEAR_PADS      our pad Liberty files of one stress level, one per pad
# ECPADWEAR_SDF       the SDF file to write and read back

set here [file dirname [file normalize [info script]]]
read_liberty $::env(ECPADWEAR_STDCELLS)
foreach pad $::env(ECPADWEAR_PADS) {
    read_liberty $pad
}
read_verilog $here/pad_ring.v
link_design pad_ring
read_sdc $here/pad_ring.sdc

# PATHS, FROM THE LIBERTY AND THEN FROM THE SDF
# The data paths run with c2p_en high. The enable paths start with c2p_en rising, so the pad
# leaves Z for the level c2p holds; the disable arcs carry no data and are not timed.
foreach source {liberty sdf} {
    if {$source == "sdf"} {
        write_sdf -digits 6 $::env(ECPADWEAR_SDF)
        read_sdf $::env(ECPADWEAR_SDF)
    }
    puts "PATH data_rise $source"
    report_checks -from [get_pins launch_data/CLK] -rise_to [get_pins capture/D] -fields {slew cap input_pins} -digits 6
    puts "PATH data_fall $source"
    report_checks -from [get_pins launch_data/CLK] -fall_to [get_pins capture/D] -fields {slew cap input_pins} -digits 6
    puts "PATH enable_rise $source"
    report_checks -from [get_pins launch_enable/CLK] -rise_through [get_pins driver/c2p_en] -rise_to [get_pins capture/D] -fields {slew cap input_pins} -digits 6
    puts "PATH enable_fall $source"
    report_checks -from [get_pins launch_enable/CLK] -rise_through [get_pins driver/c2p_en] -fall_to [get_pins capture/D] -fields {slew cap input_pins} -digits 6
}
puts "END"
