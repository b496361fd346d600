* temperature-compensated bias cell
* q3's base and emitter resistors differ per stage, so they stand beside each stage in wesmul.sp

.subckt bias_cell vcc iref vb base emitter ve gnd

* reference, iref two vbe up
xqa iref mirror gnd gnd npn13G2 Nx=1 ; input device
xqf vcc iref mirror gnd npn13G2 Nx=1 ; base-current helper
xrf mirror gnd gnd rppd w=0.5u l=36u ; ~19k, helper runs near 40 uA

* k = 5 multiplier, separate instances for matching
xqb1 pbias mirror gnd gnd npn13G2 Nx=1 ; 5 x iref
xqb2 pbias mirror gnd gnd npn13G2 Nx=1 ; as xqb1
xqb3 pbias mirror gnd gnd npn13G2 Nx=1 ; as xqb1
xqb4 pbias mirror gnd gnd npn13G2 Nx=1 ; as xqb1
xqb5 pbias mirror gnd gnd npn13G2 Nx=1 ; as xqb1

* row fillers, drawn in the two gaps that put qa on the qb centroid
xqd1 gnd gnd gnd gnd npn13G2 Nx=1 ; dummy, every terminal on gnd
xqd2 gnd gnd gnd gnd npn13G2 Nx=1 ; as xqd1

* 1:1 pmos mirror into x, separate instances for matching, drawn A B B A (A = xmp1, B = xmp2)
xmp1a pbias pbias vcc vcc sg13_hv_pmos w=50u l=1u ng=1 ; diode side, long channel keeps the overdrive low for headroom at x
xmp2a x pbias vcc vcc sg13_hv_pmos w=50u l=1u ng=1 ; output side, sized as xmp1a
xmp2b x pbias vcc vcc sg13_hv_pmos w=50u l=1u ng=1 ; as xmp2a, a mismatch draw of its own rather than m=2
xmp1b pbias pbias vcc vcc sg13_hv_pmos w=50u l=1u ng=1 ; as xmp1a, far end of the row for a common centroid

* compensated core: q3 senses the stage's vbe, q4 supplies both base currents
xq3 x base emitter gnd npn13G2 Nx=1 ; one emitter at 0.5 mA, q1's density
xq4 vcc x vb gnd npn13G2 Nx=2 ; follower, carries the stage base current
xrpd vb ve gnd rppd w=0.5u l=9u ; ~5k standing load on the follower
xcc x ve cap_cmim w=40u l=40u ; dominant pole of the q3-q4 loop, ~2.4 pF
.ends bias_cell
