* driver's cascode core, drawn: q2's base bypass returns on its own pin, cret

.subckt cascode_driver base emit mid casc cret coll gnd
xq1 mid base emit gnd npn13G2 Nx=8 m=4 ; 32 emitters at 0.55 ma each
xq2 coll casc mid gnd npn13G2 Nx=10 m=4 ; 40 emitters, 0.5 ma each
xrbypass casc bypass gnd rsil w=4u l=0.5u ; about 3 ohm, damps the return and lifts mu at ss_hot from 1.108 with 4 ohm to 1.118
xcbypass bypass cret cap_cmim w=36u l=36u ; 2 pf, base grounded at fin and 3 fin
.ends cascode_driver
