* deliberate test case: one rhigh in an otherwise allowed netlist

.subckt rhigh_case in out gnd
xr1 in mid gnd rsil w=0.5u l=10u
xr2 mid out gnd rhigh w=1u l=2.4u ; falls with temperature
xc1 out gnd cap_cmim w=10u l=10u
.ends rhigh_case
