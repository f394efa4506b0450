* ecpadwear hand-calculation check, RC step and 1 pF charge
vstep in 0 pwl(0 0 1n 0 1.001n 1)
rload in out {{resistance}}
cload out 0 {{capacitance}}

vramp ramp 0 pwl(0 0 1n 0 2n 1.2 6n 1.2 7n 0)
ctest ramp 0 1p

.save in out ramp vramp#branch
.end
