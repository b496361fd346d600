.subckt tripler_core x gnd

* diode one, anode on x
* its collector-substrate junction also hangs on x, so the pair is not symmetric and 2 fin does not cancel
xd1a x x gnd gnd npn13G2 Nx=2 ; 8 emitters per diode suit 9 dbm of drive
xd1b x x gnd gnd npn13G2 Nx=2 ; four instances average the area mismatch
xd1c x x gnd gnd npn13G2 Nx=2 ; as xd1a
xd1d x x gnd gnd npn13G2 Nx=2 ; as xd1a

* diode two, cathode on x
xd2a gnd gnd x gnd npn13G2 Nx=2 ; mirror of xd1a
xd2b gnd gnd x gnd npn13G2 Nx=2 ; mirror of xd1b
xd2c gnd gnd x gnd npn13G2 Nx=2 ; mirror of xd1c
xd2d gnd gnd x gnd npn13G2 Nx=2 ; mirror of xd1d
.ends tripler_core
