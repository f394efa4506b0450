* pad whose stage calls the pad again
.subckt pad_stage vdd vss a
Xloop vdd vss a pad_top
.ends pad_stage

.subckt pad_top vdd vss a
Xstage vdd vss a pad_stage
.ends pad_top
