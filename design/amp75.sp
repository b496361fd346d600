* two-stage 75 GHz cascode amplifier

.include ind_q.sp

* the bypass loops as drawn, which extraction does not see: casc wiring to the capacitor, its Metal5
* return and 66 or 53 via stacks to cret (bypass_loop_ph and return_mohm of layout/cascode.py)
.param lbase_scale = 1
.param lbase_amp1 = 5.0p
.param rbase_amp1 = 0.32
.param lbase_amp2 = 4.4p
.param rbase_amp2 = 0.39

.subckt amp75_stage1 rfin out vcc vb ve gnd

* input match
xrport rfin gnd gnd rppd w=1u l=3.58u ; 1k, keeps the port lossy below the band
xcpin rfin gnd cap_cmim w=5.6u l=5.6u ; 47 fF, shunt arm of the input match
xcin rfin match cap_cmim w=21.91u l=21.91u ; 0.72 pF dc block, near short at 75 GHz
xlb match base ind_q l=100p ; series arm, tunes out the base capacitance
xrchoke vb base gnd rppd w=1u l=3.58u ; 1k, about 7x the bias cell output

* cascode core, drawn, and its bypass's return to the ground frame
xcore base emit mid casc cret coll gnd cascode_amp1 ; q1 and q2 10 emitters each with the 1 pF bypass, drawn
lreturn cret return {lbase_amp1*lbase_scale} ; drawn loop, a plain inductor because a strap has no substrate loss
rreturn return gnd {rbase_amp1} ; metal and via stacks of the drawn loop
xle emit ve ind_q l=30p ; degeneration sets the input resistance

* cascode base at 0.7 vcc
xrtop vcc casc gnd rppd w=0.8u l=5.5u ; 1.9k, 0.4 mA is enough for q2 base current this small, and pays for the driver divider
xrbot casc gnd gnd rppd w=0.8u l=13.19u ; 4.4k, holds q2 vce under 1.7 V at 2.7 V

* supply decoupling
xrvcc vcc vccdec gnd rsil w=4u l=0.5u ; about 3 ohm, damps the supply resonance
xcvcc vccdec gnd cap_cmim w=36.51u l=36.51u ; 2 pF at the collector feed

* interstage high-pass
xlc vcc coll ind_q l=47p ; collector feed, resonates the output capacitance
xcs coll out cap_cmim w=5.94u l=5.94u ; 53 fF series arm
xlsh out gnd ind_q l=100p ; shunt arm and dc return of the interstage
xrshunt out gnd gnd rppd w=4u l=1.27u ; 100 ohm, damps the interstage resonance near 1.5 fin, where a hard-driven stage 2 divides by two
.ends amp75_stage1

.subckt amp75_stage2 in rfout vcc vb ve gnd

* input
xcin in base cap_cmim w=25.82u l=25.82u ; 1 pF dc block, near short at 75 GHz
xrchoke vb base gnd rppd w=1u l=3.58u ; 1k, about 7x the bias cell output

* cascode core, drawn, and its bypass's return to the ground frame
xcore base emit mid casc cret coll gnd cascode_amp2 ; q1 and q2 16 emitters each with the 650 fF bypass, drawn
lreturn cret return {lbase_amp2*lbase_scale} ; drawn loop, a plain inductor because a strap has no substrate loss
rreturn return gnd {rbase_amp2} ; metal and via stacks of the drawn loop
xle emit ve ind_q l=4.3p ; light degeneration, gain is needed at ss_hot

* cascode base at 0.75 vcc
xrtop vcc casc gnd rppd w=1.6u l=4.54u ; 775 ohm, divider near 0.8 mA
xrbot casc gnd gnd rppd w=1.6u l=14.15u ; 2.3k, base high enough that q2's peak vcb stays under 3.8 V at ff_cold

* supply decoupling
xrvcc vcc vccdec gnd rsil w=4u l=0.5u ; about 3 ohm, damps the supply resonance
xcvcc vccdec gnd cap_cmim w=36.51u l=36.51u ; 2 pF at the collector feed

* output band-pass
xlc vcc coll ind_q l=70p ; collector feed, resonates the output capacitance
xcout coll series cap_cmim w=4.47u l=4.47u ; 30 fF dc block, sets the load line
xlo series rfout ind_q l=24p ; series arm, trims the match and the 150 GHz harmonic
xrport rfout gnd gnd rppd w=1u l=2.04u ; 600 ohm, keeps the port lossy below the band

* 2 fin trap at the output, where stage 2 mixes leftover fin with 3 fin into 2 fin
* a large l and small c keep the arm light at 3 fin, about 100 ohm inductive
xltrap rfout trap ind_q l=400p ; series resonance with xctrap near 2 fin
xctrap trap gnd cap_cmim w=4.11u l=4.11u ; 25 fF
.ends amp75_stage2

.subckt amp75 rfin rfout vcc vb1 ve1 vb2 ve2 gnd
xstage1 rfin inter vcc vb1 ve1 gnd amp75_stage1 ; 5 mA gain stage
xstage2 inter rfout vcc vb2 ve2 gnd amp75_stage2 ; 9 mA power stage, kept small for dc power
.ends amp75
