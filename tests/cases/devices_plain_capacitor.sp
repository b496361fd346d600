* deliberate test case: a plain capacitor doing a cap_cmim's work

.subckt plain_capacitor_case in out gnd
xr1 in out gnd rppd w=1u l=2u
cwire_out out gnd 20f ; estimated wire load
cblock in out 1p
.ends plain_capacitor_case
