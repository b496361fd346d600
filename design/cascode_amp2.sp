* stage 2 cascode core of amp75, drawn: q2's base bypass returns on its own pin, cret

.subckt cascode_amp2 base emit mid casc cret coll gnd
xq1 mid base emit gnd npn13G2 Nx=8 m=2 ; 16 emitters at about 0.55 mA each
xq2 coll casc mid gnd npn13G2 Nx=8 m=2 ; same density as q1
xrbypass casc bypass gnd rsil w=4u l=0.5u ; about 3 ohm, damps the bypass
xcbypass bypass cret cap_cmim w=25.82u l=25.82u ; 1 pF, low base impedance at 25 and 75 GHz
.ends cascode_amp2
