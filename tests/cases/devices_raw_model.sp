* deliberate test case: the kit's rhigh model used without its subcircuit

.subckt raw_model_case in out gnd
nr1 in gnd out dt rmod_rhigh l=2.4u w=1u
.ends raw_model_case
