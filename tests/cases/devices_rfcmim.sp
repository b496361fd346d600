* deliberate test case: one cap_rfcmim in an otherwise allowed netlist

.subckt rfcmim_case in out gnd
xr1 in out gnd rppd w=1u l=2u
xc1 out gnd gnd cap_rfcmim w=10u l=10u
.ends rfcmim_case
