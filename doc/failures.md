# Design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## Inductor model would not load

ind_q's loss resistors were written with `pi`, which ngspice does not know inside a parameter
expression, so every deck that placed an inductor stopped at parsing. The constant is now written out
as 6.283185307.

## Bias cell gave no current to the stage

Q3's base resistor was sized as `l={rbase/520}`, which is a length in metres, so it was tens of
megohm and Q3 ran from leakage. The length is now `rbase/520e6`, about 38 um for 20 kohm.

## Stage current drifted +16 % / -15 % over temperature

With Q3 biased straight from ve, the driver's quiescent current ran from 15.9 mA at -40 C to 21.5 mA
at 125 C (2.5 V, tt), outside the 20 % row at the ff corner. Q3 sits at about twice Q1's Vce and
heats about 4 K more, and Q1 alone carries the series resistance of its emitter inductor. Both
offsets are nearly constant in millivolts, so their effect on the current ratio follows 1/T. An
emitter resistor on Q3 (remit) now cancels them. A first try in rsil made things worse, because
rsil rises about 30 % from 27 C to 125 C. In rppd, whose coefficient is small, 50 ohm holds the
driver within about 4 % over -40 to 125 C and 2.3 to 2.7 V. The degeneration also raises the ratio
of stage to Q3 current, so the driver's Q1 went from 50 to 32 emitters.

## Reference run of iq.sp measured zero

`reset` clears the list of saved vectors, so the second transient of iq.sp (27 C, 2.5 V) had no
emitter currents and its averages came out as zero. The save list is now given again after reset.
