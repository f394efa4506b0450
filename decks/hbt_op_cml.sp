* ecpadwear HBT cell operating point, {{cell}} at {{corner}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerRES.lib {{res}}
.lib cornerHBT.lib {{hbt}}
.include {{buffer}}
{{include}}
.temp {{temperature}}
.options {{options}}

vvdd vdd 0 {{vdd}}
vvss vss 0 0

* two buffers drive the cell's pair, so its inputs sit at a buffer's own CML levels
vdrive drive 0 {{vdd}}
vdrive_n drive_n 0 {{vdd}}
iref_first vdd ib_first {{reference}}
iref_second vdd ib_second {{reference}}
xfirst drive drive_n first first_n ib_first vdd vss cml_buffer
xsecond first first_n a a_n ib_second vdd vss cml_buffer

iref vdd ib {{reference}}
xdut {{ports}} {{cell}}
.end
