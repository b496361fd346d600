* allowed devices: the kit's rsil, rppd and cap_cmim, active devices, wire loads and an inductor model

.subckt allowed in out vcc gnd
xr1 in mid gnd rsil w=0.5u l=10u
xr2 mid out gnd
+ rppd w=1u l=2u
xc1 out gnd cap_cmim w=10u l=10u
xq1 vcc in out gnd npn13G2 Nx=2
xm1 out out vcc vcc sg13_hv_pmos w=10u l=1u ng=1
xl1 out load inductor_model
cwire_out out gnd 20f ; estimated wire load
.ends allowed

.subckt inductor_model p n
lseries p mid 100p
rseries mid n 0.4
.ends inductor_model
