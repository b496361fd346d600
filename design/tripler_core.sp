.subckt tripler_core x gnd

* diode one, anode x on base and emitter, cathode gnd on the collector
* the emitter-base junction sees no voltage, so the reverse drop falls on the collector-base junction
xd1a gnd x x gnd npn13G2 Nx=2 ; 8 emitters per diode suit 9 dbm of drive
xd1b gnd x x gnd npn13G2 Nx=2 ; four instances average the area mismatch
xd1c gnd x x gnd npn13G2 Nx=2 ; as xd1a
xd1d gnd x x gnd npn13G2 Nx=2 ; as xd1a

* diode two, anode gnd on base and emitter, cathode x on the collector
* its collector-substrate junction also hangs on x, so the pair is not symmetric and 2 fin does not cancel
xd2a x gnd gnd gnd npn13G2 Nx=2 ; mirror of xd1a
xd2b x gnd gnd gnd npn13G2 Nx=2 ; mirror of xd1b
xd2c x gnd gnd gnd npn13G2 Nx=2 ; mirror of xd1c
xd2d x gnd gnd gnd npn13G2 Nx=2 ; mirror of xd1d
.ends tripler_core
