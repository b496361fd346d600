* 25 GHz cascode driver

.include ind_q.sp

.subckt driver rfin rfout vcc vb ve gnd

* input match
xrin rfin gnd gnd rppd w=1u l=1.65u ; 500 ohm, terminates the port below band
xcshunt rfin gnd cap_cmim w=8.5u l=8.5u ; 110 ff, shunt arm of the l-section
xcin rfin match cap_cmim w=26u l=26u ; 1 pf dc block
xlin match base1 ind_q l=400p ; series arm, lifts the base to 50 ohm

* common-emitter stage
xrchoke vb base1 gnd rppd w=1u l=1.65u ; 500 ohm, several times the bias cell output at fin and 3 fin
xq1 mid base1 emit1 gnd npn13G2 Nx=8 m=4 ; 32 emitters at 0.55 ma each
xlemit emit1 ve ind_q l=75p ; degeneration, holds driven current near 25 ma

* cascode
xq2 col base2 mid gnd npn13G2 Nx=10 m=4 ; 40 emitters, 0.5 ma each
xrtop vcc base2 gnd rppd w=5.1u l=4.8u ; 259 ohm, 2.9 ma stiffens the base against q2 saturating at the bottom of its swing
xrbottom base2 gnd gnd rppd w=5.1u l=11.6u ; 607 ohm, q2 vce under 1.7 v at 2.7 v
xrdecouple base2 decouple gnd rsil w=4u l=1u ; damps the decoupling capacitor
xcdecouple decouple gnd cap_cmim w=36u l=36u ; 2 pf, base grounded at fin and 3 fin

* output match
xlcol vcc col ind_q l=300p ; resonates the collector capacitance
xcout col rfout cap_cmim w=11.5u l=11.5u ; 200 ff, lifts 50 ohm to the load line
xrout rfout gnd gnd rppd w=1u l=1.65u ; 500 ohm, terminates the port below band
.ends driver
