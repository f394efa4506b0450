* subcircuit reader case, .ends missing
.subckt nokit_closed a y
.ends nokit_closed
.subckt nokit_open a y
Xin a y inv
