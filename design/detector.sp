* 25 GHz power detector on the lo input, with its matched reference

.subckt detector rfin vdet vdet_ref vcc iref gnd

* wiring
cwire_tap rfin gnd 5f ; estimated wire load, 50 um from rfin to the tap
cwire_det vdet gnd 50f ; estimated wire load, 500 um to the adc
cwire_ref vdet_ref gnd 50f ; estimated wire load, 500 um to the adc

* ptat current from the flat reference
xqp1 iref iref gnd gnd npn13G2 Nx=1 ; iref diode
xqp2 ptat iref widlar gnd npn13G2 Nx=8 ; 8 times qp1 in one instance, 25 ua
xre widlar gnd gnd rppd w=1u l=14u ; 3.7k
xmp1 ptat ptat vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; ptat mirror input
xmp4 level ptat vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; as xmp1, into the level diode

* bias current, the ptat current times rsil over rppd
* the rectified current also falls with temperature, so the law must be steeper than t; the rise of
* the rsil steepens it to about t to the power 1.2, and the base-emitter drops of xqv and xqi cancel
xqv level level top gnd npn13G2 Nx=1 ; level diode, 25 ua
xrvs top tmid gnd rsil w=0.5u l=344u ; 4.6k, rises 3100 ppm/k
xrvp tmid gnd gnd rppd w=1u l=12.6u ; 3.3k, trims the law, 0.2 v over both at 27 c
xqi bias level ei gnd npn13G2 Nx=1 ; follower, at xqv's density
xri ei gnd gnd rppd w=1u l=33.3u ; 8.6k, 25 ua at 27 c
xmb bias bias vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ; bias mirror input
xmp2 vbias bias vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ; 4 times xmb into the reference
xmp3 oref bias vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ; 4 times xmb, the reference output's current

* the reference carries the bias as a diode and sets the detector's base through an equal resistor
xcvb vbias gnd cap_cmim w=20u l=20u ; 600 ff, 11 ohm at fin so the reference sees no rf
xrbd vbias bdet gnd rppd w=1u l=0.9u ; 300 ohm, low so the rectified base current moves no bias
xrbr vbias bref gnd rppd w=1u l=0.9u ; as xrbd

* tap, 0.07 of rfin at the detector's base
* both arms are large beside the hbts' own junctions, so the hbt corners barely move the ratio
xct rfin bdet cap_cmim w=5.4u l=5.4u ; 45 ff series arm, also the shunt arm of the driver's match
xcs bdet gnd cap_cmim w=19u l=19u ; 545 ff shunt arm
xcr bref gnd cap_cmim w=19.8u l=19.8u ; 590 ff, the reference's base sees the tap's capacitance

* detector and reference, drawn in one row as d r r d d r r d so both share their centroid
xqd1 cdet bdet gnd gnd npn13G2 Nx=2 ; detector, 25 ua in two emitters for less self-heating
xqr1 vbias bref gnd gnd npn13G2 Nx=2 ; reference, as the detector
xqr2 vbias bref gnd gnd npn13G2 Nx=2 ; reference
xqd2 cdet bdet gnd gnd npn13G2 Nx=2 ; detector
xqd3 cdet bdet gnd gnd npn13G2 Nx=2 ; detector
xqr3 vbias bref gnd gnd npn13G2 Nx=2 ; reference
xqr4 vbias bref gnd gnd npn13G2 Nx=2 ; reference
xqd4 cdet bdet gnd gnd npn13G2 Nx=2 ; detector

* detector current mirrored down to the output
xmd cdet cdet vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 ; wide for headroom at 2.3 v, short for speed
xmdo odet cdet vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 ; as xmd

* outputs, each a diode and rsil under a follower, so the output sits at about r times i
xrod odet ldet gnd rsil w=0.5u l=370u ; 4.9k, its rise with temperature is part of the compensation
xror oref lref gnd rsil w=0.5u l=370u ; as xrod
xqld ldet ldet gnd gnd npn13G2 Nx=1 ; level diode
xqlr lref lref gnd gnd npn13G2 Nx=1 ; level diode
xqfd vcc odet vdet gnd npn13G2 Nx=4 ; follower into the adc's 2 pf, four emitters for less self-heating
xqfr vcc oref vdet_ref gnd npn13G2 Nx=1 ; follower, the reference output never steps
xred vdet gnd gnd rsil w=0.5u l=160u ; 2.2k, 220 ua settles the 2 pf in 0.25 ns
xrer vdet_ref gnd gnd rsil w=0.5u l=800u ; 10.8k, a fifth of xred's current
.ends detector
