* deliberate test case: one varactor in an otherwise allowed netlist

.subckt varicap_case in out gnd
xr1 in out gnd rppd w=1u l=2u
xv1 out gnd gnd gnd sg13_hv_svaricap w=3.74u l=0.3u Nx=1
.ends varicap_case
