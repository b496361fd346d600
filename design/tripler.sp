.include ind_q.sp

.subckt tripler in out gnd

* input low-pass
xc1 in gnd cap_cmim w=10.4u l=10.4u ; 165 ff, steps 50 ohm down to the diode resistance
xl1 in x ind_q l=350p ; cancels the diode capacitance at fin, near open at 3 fin

* the drawn core's Metal3 trees, 25.3 um from x and 24.7 um from gnd to every instance; a conducting
* diode carries its whole current through 9.7 and 9.6 um of them (x_effective_um and gnd_effective_um
* of layout/tripler_core.py, each segment weighted by the square of its share), taken at 1 pH/um,
* which is the segments' own partial inductance of 0.6 pH/um with room for their coupling
xlcore x core ind_q l=10p ; x tree
xlgnd core_gnd gnd ind_q l=10p ; gnd tree
xcore core core_gnd tripler_core ; anti-parallel pair

* output high-pass
xc2 x mid cap_cmim w=8.3u l=8.3u ; 105 ff, high impedance at fin
xc3 mid out cap_cmim w=8.9u l=8.9u ; 120 ff, sets the 50 ohm match at 3 fin
xrb mid gnd gnd rppd w=0.5u l=4u ; 2.2 kohm dc return for mid and both traps

* shunt traps at mid, both inductive at 3 fin
* the 2 fin trap is tuned to 53 ghz at typical capacitance so that it lands on 2 fin with the
* slow-corner mim, where the diodes make the most 2 fin
xl2 mid trap1 ind_q l=130p ; shunt arm of the 3 fin match
xc4 trap1 gnd cap_cmim w=14.2u l=14.2u ; 305 ff, resonates with xl2 at fin
xl5 mid trap2 ind_q l=600p ; large so the arm barely loads 3 fin
xc5 trap2 gnd cap_cmim w=3.12u l=3.12u ; 15 ff, resonates with xl5 near 2 fin
.ends tripler
