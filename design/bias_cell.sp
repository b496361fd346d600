* temperature-compensated bias cell
* rbase is q3's base resistor, n times the stage's base choke so both drops match
* remit degenerates q3 for the stage's emitter-inductor drop and for q3's own extra self-heating

.subckt bias_cell vcc iref vb ve gnd rbase=20k remit=40
xreference vcc iref x gnd bias_reference ; sources 5 x iref into x
xcore vcc x vb base3 base3 ve gnd bias_core rbase={rbase} remit={remit} ; q3 and q4, both drops matched to the stage
.ends bias_cell

* iref sits two vbe up, then 5 x iref turned around by a pmos mirror into out
.subckt bias_reference vcc iref out gnd
xqa iref mirror gnd gnd npn13G2 Nx=1 ; input device
xqf vcc iref mirror gnd npn13G2 Nx=1 ; base-current helper
xrf mirror gnd gnd rppd w=0.5u l=36u ; ~19k, helper runs near 40 uA
xqb1 pbias mirror gnd gnd npn13G2 Nx=1 ; k = 5 separate instances
xqb2 pbias mirror gnd gnd npn13G2 Nx=1 ; k = 5
xqb3 pbias mirror gnd gnd npn13G2 Nx=1 ; k = 5
xqb4 pbias mirror gnd gnd npn13G2 Nx=1 ; k = 5
xqb5 pbias mirror gnd gnd npn13G2 Nx=1 ; k = 5
xmp1 pbias pbias vcc vcc sg13_hv_pmos w=100u l=1u ng=10 ; long channel, low overdrive for headroom at x
xmp2 out pbias vcc vcc sg13_hv_pmos w=100u l=1u ng=10 ; matched to xmp1
.ends bias_reference

* q3 senses the stage's vbe at its grounded emitter end, q4 supplies both base currents
* feed and base are one node in bias_cell; they are apart so a loop probe can go between
.subckt bias_core vcc x vb feed base ve gnd rbase=20k remit=40
xq3 x base emitter gnd npn13G2 Nx=1 ; one emitter at 0.5 mA, q1's density
xre3 emitter ve gnd rppd w=4u l={(remit - 18.1)/64.2e6} ; flattens the stage current over temperature, rppd for its low tc
xrb3 vb feed gnd rppd w=0.5u l={rbase/520e6} ; n times the stage choke
xq4 vcc x vb gnd npn13G2 Nx=2 ; follower, carries the stage base current
xrpd vb ve gnd rppd w=0.5u l=9u ; ~5k standing load on the follower
xcc x ve cap_cmim w=40u l=40u ; dominant pole of the q3-q4 loop, ~2.4 pF
.ends bias_core
