# Design failures

Each entry is a failure met while the design was built, with its cause and the fix. The figures are
from the schematic. Where a note names no bench, they come from working decks of single blocks made
during the design, which are not kept in the project.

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

## Chain transient stopped near 1 ns

With a `PULSE` source, one mismatch sample at tt and the 27 GHz run stopped with 'timestep too
small' (a step of 1e-24 s) about 0.98 ns into the driven transient, while every waveform was smooth.
Two of the source's breakpoints had landed a rounding error apart. The source is now the same
trapezoid (edges of 1/(3 fin), 50 % duty, 0.601 V) written in a B-source as a clipped triangle, which
sets no breakpoints, and the step is bounded by tmax instead.

## DC power of 172 to 184 mW at tt

The first whole chain, with amp75's stages at 14 and 32 emitters, gave 11.6 dBm out but 68.7 mA
driven, because stage 2 ran deep into compression and its mean current rose from 15.6 to 27.3 mA.
Stage 1 went to 10 emitters and stage 2 to 16 (its collector feed from 44 to 70 pH for the smaller
device), and the driver's Q3 degeneration from 50 to 35 ohm. The chain now gives 10.8 dBm and
142 mW at tt, and 5.2 dBm at ss_hot.

## Second-harmonic rejection of 22 dB at the ff corners

At ff_cold the chain gave 11.2 dBm at 75 GHz but only 22.2 dB over 50 GHz (23.7 dB at ff_hot),
against 28.1 dB at tt. The tripler's 25 GHz trap detunes with the bcs capacitors, and amp75's
stage 2, overdriven at this corner, mixes the residual 25 GHz with 75 GHz into 50 GHz. Four stage-2
output networks (45 and 60 fF coupling with 40 to 60 pH feeds) gave 21.7 to 23.9 dB at ff_cold and
lost up to 5 dB at ss_hot. A 50 GHz trap at the interstage gave 25.1 dB. A series-resonant trap at
amp75's output (400 pH with 25 fF) gives 35.0 dB at the worst corner (ff_hot) and costs 0.8 dB at
ss_hot, where the chain still gives 4.4 dBm. The trap was kept.

## Bias loop bench could not find the bias cell

loop.sp opens each bias loop by placing the cell's two halves (bias_reference and bias_core) with a
probe between them. `signoff` brings in a listed cell only where a deck places it by name, so the
halves were unknown. loop.sp now includes design/bias_cell.sp itself.

## Cells could not find ind_q

`signoff` takes each listed cell from its own file, and driver and amp75 place ind_q, which lives in
design/ind_q.sp. Both files now include it.

## Division by two went unseen

At ff_cold amp75 divided by two, with lines near 1.5 fin and 4.5 fin, the second only 13.5 dB under
the 75 GHz output (fin = 25 GHz, chain at ff_cold, schematic). The harmonic measurement projected the
window onto fin, 2 fin and 3 fin over 32 periods, an even count, so every half-integer line was
orthogonal to its kernels and no row moved. wesmul.harmonics now also takes the whole spectrum of the
window, every bin of fin/N up to 6 fin, and reports the largest line that is no multiple of fin as
spur_db and spur_ghz, held by the spur rows.

## Q3's emitter resistor below the kit's minimum length

remit was an rppd 4 um wide and 0.03 to 0.26 um long, under the kit's 0.5 um (rppd_minL). ngspice
simulated the short body, but the PCell would have drawn at least 0.5 um, about 50 ohm, and LVS does
not compare resistor bodies. Both of Q3's resistors now stand beside each stage in wesmul.sp
(bias_trim_driver, _amp1, _amp2), and remit is 1 um long and 9.4 to 16.5 um wide for the same 35, 20
and 25 ohm. The worst drift at tt rose from 6.1 to 6.2 % to 6.9 to 7.3 % (iq at tt, schematic, before
and after), well inside the 20 % row, and was not trimmed back.

## Drawn bias cell: spacing and pad rules

The first drawings of bias_cell failed the kit's DRC in three places. At a pitch of 7.0 um the pSD
rings of neighbouring npn13G2 stood 0.30 um apart, under the 0.31 um of pSD.b, so the row pitch is
now 7.2 um. A Via2 array along the pmos gate bus fell on the Qb collector vias and ran past its
Metal3 bus (V2.a, V2.b, M3.c1), so the pbias bus now stays in Metal2. The Metal2 pad on rpd's head
was 0.138 um² against the 0.144 um² of M2.d, and a Via1 at the end of a tap strip lacked its Metal1
end cap (V1.c1); both pads are larger now.

## Bias-cell fault stopped applying

Moving Q3's resistors out of bias_cell left tests/faults/mirror_gate_to_drain.patch pointing at lines
that no longer exist, and with bias_cell drawn a patch of the schematic alone no longer reaches the
simulated netlist. The fault now plants the same slip in the schematic and in the layout script.

## amp75 divided by two at ff_cold

At ff_cold the output held a line near 4.5 fin 13.7 dB under 3 fin, and the same happened with fin
at 27 GHz. Stage 2's cascode reached 4.24 V peak Vcb, its base current reversed to -114 uA, its mean
current rose from 8.8 to 37.2 mA, and the chain drew 225 mW. amp75's interstage has a parallel
resonance of about 100 ohm near 39 GHz at ff_cold, set by the shunt inductor and stage 2's input
capacitance. Under drive that capacitance grows with stage 2's mean current, the resonance moves onto
1.5 fin, and the capacitance, pumped at 3 fin, sustains the subharmonic. mu and the interstage loop
are small-signal figures, so stab.sp did not show it. The interstage shunt went from 2 kohm to
100 ohm, which halves the resonance's peak and costs 0.3 dB at 75 GHz, and stage 2's cascode base
went from 0.7 to 0.75 vcc. A series R-L-C arm tuned to 37.5 GHz, a resistor in stage 2's base and a
larger emitter inductor were tried and dropped. With the drawn core in the chain, ff_cold now gives
a spur rejection of 58.9 dB, 3.41 V largest peak Vcb and 197 mW (the CI run of `signoff run
signoff/wesmul.toml`).

## Higher driver cascode base saturated its Q2

Raising the driver's cascode base to 0.75 vcc lowered its peak Vcb at ff_cold from 3.35 to 3.09 V,
but Q2 then saturated at the bottom of the swing, and its base moved by up to 65 mV at 23 GHz
(ff_hot). The divider was left at 0.7 vcc.

## Tripler extraction never finished

On the first tripler layout the collector-base straps were placed from the PCell's pin shapes, which
are smaller than its drawn metal, and came within 0.05 um of the emitter fingers. Magic wrote an
infinite coupling capacitance and signoff's lvs and pex timed out. The straps are now placed from
the drawn Metal1 and Metal2, 0.25 um clear of the fingers. The pSD of the separate ptap1 cells also
left 0.24 um notches at the corners of the tap ring (pSD.a, pSD.b), so each side of the ring now has
one continuous pSD rectangle.

## Tripler diode probes lost in the extracted core

chain.sp read each diode's current from the device probe of one instance. The extracted core names
its devices X0 to X7, so the probes were gone and the tripler_core configuration's rej_f2 row gave no
value at any corner. The diodes' stress is now measured across the core from tripler.sp, the voltage
between core and core_gnd and the current through the x tree's inductor.

## Chain run over its CPU budget

The bias cell's pmos mirror was drawn as twenty single fingers of 10 um, and the extraction keeps
each finger as its own PSP device, sixty in the chain. PSP is an OSDI model and slow to evaluate, so
one chain run at tt took 237 to 249 CPU-seconds, where the time step and the number of time points
had not changed. The mirror is now four fingers of 50 um drawn A B B A along the reference row, with
the n-well tap over their whole length for LU.a, so each half stays 100 um wide at l = 1 um. The
chain's figures at tt moved by under 0.02 dB, and one run now takes 122 to 135 CPU-seconds (three
runs of bench/chain.sp at tt, ngspice alone), still just over the 2 CPU-minute budget. A larger time
step does not help, because the step is set by the truncation error, and a step twice as long moved
both rejections by over 1 dB.

## Cascode base current read low under saturation

chain.sp judged each cascode base's move from the device probe of its Q2, the divider's Thevenin
resistance times the change of Q2's base current. A 0 V source in series with the driver's Q2 base
at tt (25 GHz) read 175 uA of mean driven current where the probe read 72 uA, because Q2 saturates
at the bottom of its swing and the forward collector-base junction's current, which leaves by the
substrate, is not in the probe. Through the former 1.1 mA divider (459 ohm) that current moves
the base by about 70 mV, where the probe suggested 24 mV. chain.sp now prints each cascode base's move directly (q2_base_shift_STAGE_mv, the mean
base voltage of the driven window against the quiescent one), and the driver's divider went from
660/1540 ohm (1.1 mA) to 259/607 ohm (2.9 mA): 28.6 mV at tt, 18 to 20 mV at ff_cold. amp75's
dividers went to 0.4 and 0.8 mA to pay for it (moves of 14 mV or less), and the chain draws 139.7
mW at tt. The driver's base still moves 34.7 mV at 23 GHz (tt), and that stays on signoff/pending.

## Tripler diodes over BVEBO

With base-emitter diodes, each diode took its twin's forward drop in reverse across its emitter-base
junction, up to 1.09 V at -40 C against BVEBO of 1.0 V minimum (SG13G2 Process Specification,
section 3.1), and twelve emitters per diode still gave 1.005 V at ff_cold. Each diode is now the
collector-base junction of its npn13G2 with base tied to emitter, so the same drop of 1.04 to 1.19 V
falls on the collector-base junction (BVCBO 3.8 V minimum) and the emitter-base junction sees none.
A schematic trial gave the same output within 0.1 dB at tt, ss_hot and ff_cold before the core was
redrawn.

## Chain tolerances lost at the reset

chain.sp set gear at reltol 1e-4 in .control and then called reset before each run, which drops
options set there, so every chain run was trapezoidal at the default reltol of 1e-3. iq.sp's 27 C
reference run was affected the same way. At tt the default tolerance read the driver cascode's base
move as 28.6 mV where reltol 1e-4 gave 47 to 49 mV, and rej_f1 1.2 dB high. With the
collector-base tripler it also stalled on the last step at ff_cold and in one mismatch sample, and
showed a numerical line 63 dB under 3 fin at tt that a shorter step removed. Gear at 1e-4 stalled in
the first period at ff_cold. Both decks now carry their tolerances as a card: chain.sp trapezoidal at
reltol 1e-4, with the source rising over its first 1 ns and the run ending in the middle of the
trapezoid's flat top, and iq.sp gear at 1e-4. A chain run now takes about 2.5 times as long.

## Model runs that stalled

The model's stepped transients stalled with a time step near 1e-24 s in one corner or another after
the divider change and the new tripler core. Each stall sat on a breakpoint: the edges of the
stepped drive, where a pwl source's corners fell, and the run's own tstop. Trapezoidal integration
also stalled once in amp75's stage 2 at ff_cold. The envelopes are now b-sources with a pwl of time,
which set no breakpoints, each run is paused on a node that follows time a quarter period after its
last step, with tstop two periods further on, and the block runs are gear. To stay within 3
CPU-minutes at ff_cold, the lowest drive step went (the tables start at -7 dBm), the steps are 9
periods, the truncation tolerance is 10 (no curve moved over 0.06 dB), and the comparison chain
starts at 4 ns, where its output power is within 0.005 dB of a 6 ns start.

## Model above the chain by up to 1.15 dB

With the tripler loaded by 50 ohm and amp75's curve drawn against available power, the model's
output was 0.74, 0.82 and 1.15 dB above the chain at tt, ss_cold and ss_hot. The tripler now drives
amp75's first stage in the block run, and each curve is drawn against the power its stage takes
(0.30 to 0.55 dB then).

## Second-harmonic leak taken as power

amp75's first stage sends 2 fin back out of its input, so the 2 fin power it took was negative at
ss_cold and the model printed rej_f2 = 278.6 dB. Each leak is now the voltage at amp75's input times
amp75's voltage gain.

## Model steps too short

Steps of 8 periods with 3 dB jumps left the driver's and tripler's outputs moving by up to 1.2 and
1.9 dB near -4 dBm. The first step is now 12 periods and each later one 10, and the bench prints how
far each curve moved over its last step (step_settle_driver_db, step_settle_amp_db).

## Driver output falling at ff_cold

At ff_cold the driver's output fell from 15.54 to 15.05 dBm between +6 and +8 dBm in at 23 GHz, and
the tripler's curve needs a rising drive. A table now ends where the drive stops rising (+6 dBm at
ff_cold).

## Temperature carried by the current alone

With the saturated level tied to the quiescent current only, ss_cold's table moved to 125 C gave
1.18 dB more than ss_hot's, and tt at 80 C was 0.80 dB above the chain, because the compensated cells
hold the currents while the compressed driver loses gain. The saturated level now also follows the
output stage's share of the small-signal gain change.

## Device probes missed the drawn cores

Once the cascode cores were cells of their own, every bench that read @q.xdut.xdriver.xq1 and the
like stopped with an unknown device, and extraction would have renumbered the copies anyway. Every
bench now reads each stage's current from its emitter inductor's two branches, Q2's base current from
its divider's two resistors less the bypass return's current, and each junction from the nets around
the cell. At tt the quiescent figures came out identical. The driver Q2's driven base current read
164 uA at its pins where the device's own [ib] had given 44 uA, and peak collector currents read 3
to 19 % higher at the pins, because the device figures leave out the junction charge.

## Default of the bypass bracket overrode the sweep

driver.sp and amp75.sp set lbase_scale to 1. The model bench's decks placed the kit header, which
carries the `--at` value, before those files, so the later default won and every bracket run would
have simulated the drawn return. The header now comes last in those decks, as it does in signoff's
own.

## Drawn amp75 core coupled its collector to mid

The first drawing of cascode_amp2 ran Q2's collector strap over its emitter strap, 36.5 fF between
coll and mid, and mu_amp75 fell to 0.959 at ff_cold. The two straps were pulled apart, which leaves
8 fF (driver 92 to 16 fF).

## Drawn driver core unstable above 100 GHz

With the drawn cascode_driver, mu_driver fell to 1.062 at ff_cold near 129 GHz and 1.090 at tt, where
the schematic had 1.14. Above the band the input reflects almost fully and S21 is tiny, so mu is
close to 1/|S22|, and the core's collector wiring left |S22| at 0.94. A larger bypass resistor damped
it (1.092 with rsil l=1.5u) but took mu at 17 GHz down to 0.95 with l=6u. A damper at the output,
50 ohm in rsil through 30 fF, now holds mu_driver at 1.106 or more at every corner and over the
bracket of the return, for 0.2 dB of gain at fin (stab on the extracted cells).

## amp75 at 1.4 times its return with no bypass resistor

Stage 2's bypass without its 3 ohm resistor gave 0.5 dB more gain at ss_hot on the schematic, but on
the extracted core mu_amp75 fell to 1.019 at 150 GHz at ff_cold with the return at 1.4 times its
drawn value. The resistor is back, and the same point gives 1.058.

## amp75 unstable at a crossing with its 1 pF stage-2 bypass

With 1 pF through 3 ohm under stage 2, `make crossings` found mu_amp75 at 0.937 near 89 GHz with
fast HBTs and slow passives at -40 C and the returns at 1.4 times their drawn value, where amp75's
gain at 75 GHz reaches 24.6 dB. More or less series resistance in either bypass did not help (0.90
to 0.97). The bypass sweep on the extracted core (`make ctune STAGE=amp2`) pointed to 650 fF through
1.5 ohm: its series resonance with the shorter drawn loop (4.36 pH) lies higher, and mu_amp75 holds
1.11 or more at every corner and crossing over the whole bracket, with 0.4 dB more output at ss_hot.

## Chain stalled at ss_cold with 27 GHz in

In `make crossings`, the chain at ss_cold with 27 GHz in stopped 0.1 ns before its end with
'timestep too small' in one copy of the driver's Q1 in the extracted cascode_driver. The crossings
table left the stretch row out without a word, because the failed run wrote no figure to
values.csv. tools/crossings_table.py now names every run that ended without its figures and every
row that signoff reports as not measured. With the detect path in the top level and the driver's
input match retuned around its tap, the same run finished in the next `make crossings`, and no
crossing run stalled.

## Detector base fed through 10 kohm

The first cut fed the detector's and the reference's bases from the bias node through 10 kohm. Under
drive the detector's net base current changes, and 10 kohm turned that into a shift of its base
voltage, so the curve ran from 2 % above to 18 % below the square law and the base took about 3 ns
to recover after a step (a level near 1 mV at -10 and -8 dBm that did not scale with the input).
Both bases are now fed through 300 ohm, with 600 fF holding the bias node quiet at fin, and the
curve follows the square law within the Bessel term.

## Detector under-compensated over temperature

With the detector's current rising about as T, its 0 dBm reading still fell 0.5 dB from 27 to 125 C and
rose 0.4 dB at -40 C (first cut, detector on a 50 ohm tap, tt), because the HBT's rectification falls short
of the ideal exponential by an amount that grows with temperature. The Widlar resistor that sets the
current was then made mostly rhigh, whose resistance falls with temperature, so the current rose
about as T to the power 1.33, and the detector alone read within 0.14 dB at 0 dBm at -40 and 125 C.
rhigh is outside the specification's resistors, and the entry "Detect-path bias on rhigh" gives the
law that replaced it.

## Narrow detector mirror

A 10 um wide pmos mirror, tried for a faster collector node, left too little headroom at 2.3 V and
read 1.0 dB low at ss_hot. The mirror is 40 um wide and 0.5 um long.

## Detector steps not settled

The mirror node, the output node and the follower into the ADC's 2 pF each have a time constant of
0.25 to 0.3 ns at ss_hot, so with steps of 64 periods a step half as long again still moved the
readings by 1.1 to 2.5 %. Single-emitter detectors also carried a self-heating tail of 2.6 % over
about 5 ns, and a single-emitter follower 0.9 %. The detectors are now Nx=2 and the follower Nx=4,
and each step holds 100 periods, so a step half as long again moves no reading by more than 0.23 %.
The tripler drives 50 ohm in the detector bench instead of amp75's first stage, which moved no
reading by more than 0.02 dB at tt and saved a third of the run.

## Driver input detuned by the tap

The detector's 45 fF tap took the driver's input return loss to 7.3 dB at ff_cold. The input match
was retuned around the tap (400 ohm, 6 fF, 1.5 pF and 380 pH), so the tap is now most of the match's
shunt arm and the return loss with the path is 14.0 dB or more at every corner. The driver without
the path is therefore detuned, and every bench that places the driver by itself (the model's block
runs, the noise bench and the bypass sweep) now places the path on its input as wesmul.sp does.

## Detector curve ending at +6 dBm

A curve made from -10 to +6 dBm at tt could not read back the +6 dBm step at ss_cold and ff_cold,
where the path reads about 0.5 dB high and the reading lay above the curve's last point, so the post
script refused it and the run gave no figure. The bench now steps from -12 to +8 dBm, the curve
reaches 2 dB past the range on each side, and det_step is still taken over -10 to +6 dBm.

## Detector loading taken as a magnitude

det_loading_db was printed as the magnitude of the change in the driver's S21, so the path failed the
0.3 dB row at ss_hot (0.37 dB) where it raises the driver's gain, because its tap is part of the
match. The figure now keeps its sign, S21 without the path less S21 with it, and the stab bench
lists it under as_printed so that a negative figure is judged as printed.

## Detect-path bias on rhigh

The Widlar resistor of the detect path's bias was 3.7 kohm of rhigh with 330 ohm of rppd, although
the specification allows rsil and rppd alone. No test compared the netlists' devices with that list,
so every row held and CI passed. tests/test_device_types.py now reads every netlist in design/ and
fails on a kit resistor other than rsil or rppd, a kit capacitor other than cap_cmim and a plain
capacitor that is not an estimated wire load. It failed on that detector.sp.

Neither allowed resistor falls with temperature (rppd rises about 170 ppm/K, rsil 3100 ppm/K), so a
Widlar pair on rppd alone gives a current that rises only about as T to the power 0.75. The bias is
now that current times a ratio of rsil to rppd: a copy of it flows through a level diode over rsil
and rppd, and a follower at the same density repeats that voltage across rppd. Four slopes were run
at the five corners and at tt's ends (detector bench, path schematic, extracted cells), each with its
own tt curve. The largest read-back error at -6, 0 and +6 dBm was 0.94, 0.88, 1.01 and 1.26 dB for
slopes of 1.1, 1.2, 1.3 and 1.45, so 1.2 was kept.

rhigh moved 25 % over the resistor corners, against 14 % for rsil and 10 % for rppd, so the old bias
offset most of the output resistor's corner. The rsil that now sets the slope moves with that corner
instead. Against the rhigh bias, ss_cold reads about 0.4 dB higher and the ff corners 0.4 to 0.5 dB
lower, and at ss_hot the +6 dBm step reads 0.2 dB lower, where more current leaves the output mirror
less headroom. The largest error at the five corners rose from 0.66 dB (ss_hot) to 0.88 dB (ss_cold,
+6 dBm), and in `make crossings` it fell from 1.38 to 1.13 dB (slow HBTs with fast passives at
125 C).
