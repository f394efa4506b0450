yosys -import

if {$argc < 3} {
    error "usage: map_pads.tcl TOP DESIGN PAD_LIBERTY..."
}
set top [lindex $argv 0]
set design [lindex $argv 1]
set pad_libraries [lrange $argv 2 end]
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set cell_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# LIBRARIES AND DESIGN
foreach pad_liberty $pad_libraries {
    read_liberty -lib $pad_liberty
}
read_liberty -lib $cell_liberty
read_verilog $design

# MAPPING
# Neither design infers a register (the ring's flip-flops are kit cells already), so the
# sequential steps of the default ABC script (scorr, dretime) are left out, and synth's own
# ABC run is skipped for the same reason.
synth -top $top -noabc
dfflibmap -liberty $cell_liberty
abc -liberty $cell_liberty -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}
opt_clean

# REPORT
check -assert
set stat_libraries {}
foreach pad_liberty $pad_libraries {
    lappend stat_libraries -liberty $pad_liberty
}
stat {*}$stat_libraries -liberty $cell_liberty
