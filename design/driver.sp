* 25 GHz cascode driver

.include ind_q.sp

* the bypass loop as drawn, which extraction does not see: casc wiring to the capacitor, its Metal5
* return and 90 via stacks to cret (bypass_loop_ph and return_mohm of layout/cascode.py)
.param lbase_scale = 1
.param lbase_driver = 7.5p
.param rbase_driver = 0.25

.subckt driver rfin rfout vcc vb ve gnd

* input match
* the detector's tap on rfin is most of the shunt arm, so the match holds only with the path attached
xrin rfin gnd gnd rppd w=1u l=1.3u ; 400 ohm, terminates the port below band
xcshunt rfin gnd cap_cmim w=2u l=2u ; 6 ff, with the tap's 50 ff the shunt arm of the l-section
xcin rfin match cap_cmim w=32u l=32u ; 1.5 pf dc block
xlin match base1 ind_q l=380p ; series arm, lifts the base to 50 ohm

* cascode core, drawn, and its bypass's return to the ground frame
xrchoke vb base1 gnd rppd w=1u l=1.65u ; 500 ohm, several times the bias cell output at fin and 3 fin
xcore base1 emit1 mid base2 cret col gnd cascode_driver ; q1 32 and q2 40 emitters with the 2 pF bypass, drawn
lreturn cret return {lbase_driver*lbase_scale} ; drawn loop, a plain inductor because a strap has no substrate loss
rreturn return gnd {rbase_driver} ; metal and via stacks of the drawn loop
xlemit emit1 ve ind_q l=75p ; degeneration, holds driven current near 25 ma

* cascode base divider
xrtop vcc base2 gnd rppd w=5.1u l=4.8u ; 259 ohm, 2.9 ma stiffens the base against q2 saturating at the bottom of its swing
xrbottom base2 gnd gnd rppd w=5.1u l=11.6u ; 607 ohm, q2 vce under 1.7 v at 2.7 v

* output match
xlcol vcc col ind_q l=300p ; resonates the collector capacitance
xcout col rfout cap_cmim w=11.5u l=11.5u ; 200 ff, lifts 50 ohm to the load line
xrout rfout gnd gnd rppd w=1u l=1.65u ; 500 ohm, terminates the port below band

* output damper: the drawn core's collector wiring leaves the output nearly lossless above 100 GHz,
* where mu comes close to 1/|s22|; 50 ohm through 30 fF loads it there and costs 0.2 dB at fin
xrdamp rfout damp gnd rsil w=1u l=6u ; 50 ohm
xcdamp damp gnd cap_cmim w=4.47u l=4.47u ; 30 fF, 210 ohm at fin and 41 ohm at 130 GHz
.ends driver
