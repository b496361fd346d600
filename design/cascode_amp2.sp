* stage 2 cascode core of amp75, drawn: q2's base bypass returns on its own pin, cret

.subckt cascode_amp2 base emit mid casc cret coll gnd
xq1 mid base emit gnd npn13G2 Nx=8 m=2 ; 16 emitters at about 0.55 mA each
xq2 coll casc mid gnd npn13G2 Nx=8 m=2 ; same density as q1
xrbypass casc bypass gnd rsil w=8.33u l=0.5u ; about 1.5 ohm, keeps the ss_hot gain of 1 pF through 3 ohm
xcbypass bypass cret cap_cmim w=20.76u l=20.76u ; 650 fF, mu 1.11 or more to 1.4x the return at every corner and crossing, where 1 pF fell to 0.95
.ends cascode_amp2
