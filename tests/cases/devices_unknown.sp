* deliberate test case: an instance of a subcircuit that neither the design nor the kit defines

.subckt unknown_case in out gnd
xr1 in mid gnd rsil w=0.5u l=10u
xr2 mid out gnd rnokit w=1u l=2u
.ends unknown_case
