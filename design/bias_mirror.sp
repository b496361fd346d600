* the usual resistor-fed mirror, kept for comparison with bias_cell only
* 0.5 mA into one emitter at 2.5 V and 27 C, the same density as bias_cell's q3

.subckt bias_mirror vcc vb ve gnd
xrfeed vcc vb gnd rppd w=1u l=12.4u ; ~3.3k from the supply sets the current
xqd vb vb ve gnd npn13G2 Nx=1 ; diode-connected reference device
.ends bias_mirror
