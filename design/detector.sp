* 25 GHz power detector on the lo input, with its matched reference

.subckt detector rfin vdet vdet_ref vcc iref gnd

* ptat bias from the flat reference
xqp1 iref iref gnd gnd npn13G2 Nx=1 ; iref diode
xqp2 ptat iref widlar gnd npn13G2 Nx=1 m=8 ; ptat side, 8 times qp1
xrph widlar wmid gnd rhigh w=1u l=1.41u ; 1.9k, falls with temperature
xrpp wmid gnd gnd rppd w=1u l=5.1u ; 1.3k
xmp1 ptat ptat vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ; ptat mirror, diode side
xmp2 vbias ptat vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ; into the bias diode
xqb vbias vbias gnd gnd npn13G2 Nx=1 ; bias diode
xcb vbias gnd cap_cmim w=20u l=20u ; 600 ff
xrbd vbias bdet gnd rppd w=0.5u l=19.2u ; 10k
xrbr vbias bref gnd rppd w=0.5u l=19.2u ; 10k

* tap
xct rfin bdet cap_cmim w=2.55u l=2.55u ; 10 ff
xcs bdet gnd cap_cmim w=9u l=9u ; 122 ff
xctr bref gnd cap_cmim w=2.55u l=2.55u ; as xct, to ground
xcsr bref gnd cap_cmim w=9u l=9u ; as xcs

* detector and reference, drawn interleaved A B B A A B B A
xqd1 cdet bdet gnd gnd npn13G2 Nx=1 ; detector
xqr1 cref bref gnd gnd npn13G2 Nx=1 ; reference
xqr2 cref bref gnd gnd npn13G2 Nx=1 ; as xqr1
xqd2 cdet bdet gnd gnd npn13G2 Nx=1 ; as xqd1
xqd3 cdet bdet gnd gnd npn13G2 Nx=1 ; as xqd1
xqr3 cref bref gnd gnd npn13G2 Nx=1 ; as xqr1
xqr4 cref bref gnd gnd npn13G2 Nx=1 ; as xqr1
xqd4 cdet bdet gnd gnd npn13G2 Nx=1 ; as xqd1

* detector output
xmd cdet cdet vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; diode
xcfd cdet vcc cap_cmim w=10u l=10u ; 150 ff filter
xmdo odet cdet vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; mirror
xrod odet ldet gnd rsil w=0.5u l=178u ; 2.5k
xqld ldet ldet gnd gnd npn13G2 Nx=1 ; level diode
xcod odet gnd cap_cmim w=8u l=8u ; 100 ff filter
xqfd vcc odet vdet gnd npn13G2 Nx=1 ; follower
xred vdet gnd gnd rsil w=0.5u l=178u ; 2.5k

* reference output
xmr cref cref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; diode
xcfr cref vcc cap_cmim w=10u l=10u ; 150 ff filter
xmro oref cref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; mirror
xror oref lref gnd rsil w=0.5u l=178u ; 2.5k
xqlr lref lref gnd gnd npn13G2 Nx=1 ; level diode
xcor oref gnd cap_cmim w=8u l=8u ; 100 ff filter
xqfr vcc oref vdet_ref gnd npn13G2 Nx=1 ; follower
xrer vdet_ref gnd gnd rsil w=0.5u l=178u ; 2.5k
.ends detector
