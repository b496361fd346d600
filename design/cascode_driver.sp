* driver's cascode core, drawn: q2's base bypass returns on its own pin, cret

.subckt cascode_driver base emit mid casc cret coll gnd
xq1 mid base emit gnd npn13G2 Nx=8 m=4 ; 32 emitters at 0.55 ma each
xq2 coll casc mid gnd npn13G2 Nx=10 m=4 ; 40 emitters, 0.5 ma each
xrbypass casc bypass gnd rsil w=4u l=0.5u ; about 3 ohm, mu 1.112 at ss_hot with the drawn core, where 4 ohm gave 1.097
xcbypass bypass cret cap_cmim w=36u l=36u ; 2 pf, base grounded at fin and 3 fin
.ends cascode_driver
