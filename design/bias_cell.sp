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

* pmos mirror into x, drawn as 20 single fingers in the order ABBA ABBA ... (A = xmp1, B = xmp2)
xmp1a pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; long channel, low overdrive for headroom at x, one finger of ten
xmp1b pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1c pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1d pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1e pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1f pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1g pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1h pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1i pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp1j pbias pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1a
xmp2a x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; matched to xmp1a
xmp2b x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2c x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2d x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2e x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2f x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2g x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2h x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2i x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a
xmp2j x pbias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp2a

* compensated core: q3 senses the stage's vbe, q4 supplies both base currents
xq3 x base emitter gnd npn13G2 Nx=1 ; one emitter at 0.5 mA, q1's density
xq4 vcc x vb gnd npn13G2 Nx=2 ; follower, carries the stage base current
xrpd vb ve gnd rppd w=0.5u l=9u ; ~5k standing load on the follower
xcc x ve cap_cmim w=40u l=40u ; dominant pole of the q3-q4 loop, ~2.4 pF
.ends bias_cell
