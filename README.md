# WESMUL

WESMUL is the x3 local-oscillator multiplier of an E-band point-to-point transceiver on IHP SG13G2.
It takes 0 dBm at 25 GHz from 50 ohm and delivers 75 GHz into 50 ohm from -40 to 125 C and from 2.3
to 2.7 V. A 25 GHz cascode driver feeds a passive tripler of anti-parallel npn13G2 collector-base
diodes, and a two-stage 75 GHz cascode amplifier restores the level. Every amplifier stage is biased by a
temperature-compensated cell: a bias HBT (Q3) whose emitter is tied to the stage's at the grounded
end of its emitter inductor, and an emitter follower (Q4) that supplies both base currents, as in
section III.C of "An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier
Chain With Wide Temperature Operating Range" (IEEE Transactions on Circuits and Systems I, 2022).
Each cell takes a flat 100 uA reference.

```
           iref_drv            iref_amp1          iref_amp2          100 uA each
              |                    |                  |
         [bias_cell]          [bias_cell]        [bias_cell]
              | vb                 | vb1              | vb2
 rfin -+-> [driver] ---> [tripler] -------------> [amp75] ---> rfout
 50 ohm|    25 GHz     low-pass, diodes,          75 GHz       50 ohm
       |               high-pass T
       +-> [detector] ---> vdet, vdet_ref          to the transceiver's ADC
              |
           iref_det        100 uA
```

## Results

Every figure below comes from `signoff run` on the configurations in signoff/, in the run of
`.ci/run` on a clean clone of this version, at the corners that the locked limits name. Every bench
simulates the extracted netlists of the five drawn cells (cascode_driver, cascode_amp1,
cascode_amp2, tripler_core and bias_cell, capacitance only) and the schematics of the blocks around
them: the amplifiers' matching networks, dividers and bypass returns, the tripler's networks and the
top level, with the detect path's schematic. The model rows compare the model with a chain transient on the same netlists. The tt
column is the typical corner (27 C, 2.5 V), and the worst column is the worst corner or sample of
the row. All six configurations ended in SIGNOFF PASS.

| row | limit | tt | worst | status | source |
|---|---|---|---|---|---|
| function_tt: output at 75 GHz, tt | at least 0 dBm | 9.8 dBm | | met | chain, extracted cells |
| pout: output at 75 GHz, every corner | at least 0 dBm | 9.8 dBm | 4.1 dBm (ss_hot) | met | chain, extracted cells |
| rej_f1: 3 fin over fin | at least 25 dB | 56.1 dB | 40.7 dB (ff_cold) | met | chain, extracted cells |
| rej_f2: 3 fin over 2 fin | at least 25 dB | 45.7 dB | 36.5 dB (ff_cold) | met | chain, extracted cells |
| rej_f1_mismatch: 10 seeds at tt | at least 20 dB | | 52.8 dB (sample 9) | met | chain, extracted cells |
| rej_f2_mismatch: 10 seeds at tt | at least 20 dB | | 42.5 dB (sample 9) | met | chain, extracted cells |
| pdc: driven, references and detect path included, tt | at most 150 mW | 141.8 mW | | met | chain, extracted cells |
| pout_band (stretch): 69 and 81 GHz, tt | at least -4 dBm | 9.6 and 9.6 dBm | | met | chain, extracted cells |
| iq_driver: drift over -40 to 125 C, 2.3 to 2.7 V | at most 20 % | | 8.7 % (ff, 125 C, 2.7 V) | met | iq, extracted cells |
| iq_amp1: drift | at most 20 % | | 8.8 % (ff, 125 C, 2.7 V) | met | iq, extracted cells |
| iq_amp2: drift | at most 20 % | | 9.2 % (ff, 125 C, 2.7 V) | met | iq, extracted cells |
| headroom: supply minus iref node, 2.3 V, -40 C | at least 0.3 V | | 0.60 V (ss) | met | iq, extracted cells |
| mu_driver: least mu, 1 to 150 GHz | at least 1.05 | 1.122 | 1.106 (ff_cold) | met | stab, extracted cells |
| mu_amp75: least mu, 1 to 150 GHz | at least 1.05 | 1.129 | 1.117 (ss_hot) | met | stab, extracted cells |
| bias_loop: least phase margin of the bias loops | at least 45 deg | 76.6 deg | 71.3 deg (ff_cold) | met | loop, extracted cells |
| startup: stage-current error at 2 us after a 1 us ramp, ss_cold | at most 5 % | | below 0.001 % | met | startup, extracted cells |
| model: model against transistors, every corner | at most 1.5 dB | 0.07 dB | 0.26 dB (ff_cold) | met | model bench |
| interstage_amp75 (project row): encirclements of +1 at amp75's interstage | 0 | 0 | 0 | met | stab |
| mu_driver_lbase (project row): mu_driver, returns at 0.7 and 1.4 times | at least 1.05 | 1.121 | 1.106 (ff_cold, 0.7 times) | met | stab, extracted cells |
| mu_amp75_lbase (project row): mu_amp75, returns at 0.7 and 1.4 times | at least 1.05 | 1.129 | 1.117 (ss_hot, 1.4 times) | met | stab, extracted cells |
| interstage_amp75_lbase (project row): encirclements, returns at 0.7 and 1.4 times | 0 | 0 | 0 | met | stab |
| spur (project row): 3 fin over the largest other line, every corner | at least 40 dB | 68.5 dB | 68.5 dB (tt) | met | chain, extracted cells |
| spur_mismatch (project row): 10 seeds at tt | at least 40 dB | | 72.1 dB (sample 8) | met | chain, extracted cells |
| vcb_peak (project row): largest peak Vcb of the amplifier HBTs | at most 3.8 V | 2.29 V | 2.94 V (ff_cold) | met | chain, extracted cells |
| vcb_peak_mismatch (project row): 10 seeds at tt | at most 3.8 V | | 2.44 V (sample 9) | met | chain, extracted cells |
| model_band (project row): model at tt, 23 and 27 GHz in | at most 1.5 dB | | 0.27 dB (27 GHz) | met | model bench |
| model_temp (project row): model at tt and 80 C, where no table is fitted | at most 1.5 dB | 0.01 dB | | met | model bench |
| model_tables (project row): committed tables against the fresh fit | at most 0.5 dB | 0 dB | 0 dB | met | model bench |
| model_pout (project row): the model's own output power | at least 0 dBm | 9.9 dBm | 4.0 dBm (ss_hot) | met | model bench |
| det_step (project row): least rise of a 2 dB step, -10 to +6 dBm | at least 2 mV | 3.75 mV | 3.57 mV (ff_hot) | met | detector, path schematic, extracted cells |
| det_err (project row): power read back through the tt curve at -6, 0 and +6 dBm | at most 2 dB | 0.00 dB | 0.88 dB (ss_cold) | met | detector, path schematic, extracted cells |
| det_err_mismatch (project row): the chain's 0 dBm reading, 10 seeds at tt | at most 2 dB | | 0.68 dB (sample 4) | met | chain, path schematic, extracted cells |
| det_table (project row): committed curve against the run's own, tt | at most 0.5 dB | 0.00 dB | | met | detector, path schematic, extracted cells |
| det_settle (project row): within 10 % after a step from -10 to 0 dBm | at most 20 ns | 1.2 ns | 1.6 ns (ss_hot) | met | detector, path schematic, extracted cells |
| det_current (project row): the path's supply current, its reference included | at most 2 mA | 1.45 mA | 1.68 mA (ff_hot, +8 dBm) | met | detector, path schematic, extracted cells |
| det_loading (project row): driver's S21 at 25 GHz without the path less with it | at most 0.3 dB | -0.14 dB | 0.05 dB (ff_cold) | met | stab, path schematic, extracted cells |
| rl_in (project row): input return loss with the path, 23 to 27 GHz | at least 10 dB | 16.4 dB | 14.0 dB (ff_cold) | met | stab, path schematic, extracted cells |

The drawn cells' own configurations hold their locked rows on the extracted cells with every other
block as a schematic: rej_f2 of the chain at 42.7 dB (tt), 47.0 dB (ss_hot) and 33.3 dB (ff_cold) in
signoff/tripler_core.toml, the bias loops at 76.6 deg (tt), 77.3 deg (ss_cold) and 74.5 deg (ff_hot)
in signoff/bias_cell.toml, mu_driver at 1.122, 1.111 and 1.106 (tt, ss_hot, ff_cold) in
signoff/cascode_driver.toml, and mu_amp75 at 1.130, 1.117 and 1.145 in signoff/cascode_amp1.toml and
1.129, 1.117 and 1.145 in signoff/cascode_amp2.toml, each with its return at its drawn value.
Each configuration's planted faults were caught: the bias cell's pmos mirror with its output fingers'
gates on their drains fails iq_driver, a decade slip in amp75's interstage capacitor takes the
model's own output power under 0 dBm (model_pout), a decade slip in one side of the detector's tap
capacitor takes the input return loss to 3.7 dB at ss_hot (rl_in, on the stab bench), a tripler diode drawn with longer connections
fails tests/test_tripler_layout.py, and the cascode cores' bypass return drawn a capacitor's length
too long fails tests/test_cascode_layout.py.

Four items stay open on signoff/pending, each with its figure: the driver's cascode base moves
30.2 mV with fast HBTs at 125 C and 2.3 V with 23 GHz in (3.5 mV at tt, 19.0 mV at tt with 23 GHz in)
against the plan's 30 mV; amp75's two stages carry peak currents above 3.5 mA per emitter at ff_cold,
at ff_hot and with 23 GHz in at tt, and the tripler diodes at one crossing; one chain run takes 186
CPU-seconds against the plan's 2 CPU-minutes; and the driver's gain is 13.4 dB against the plan's
14.0 dB. bench/chain.sp prints, at each corner, each stage's quiescent and driven current,
each cascode base's move under drive, the peak Vce and Vcb of every HBT (the bias cells' own
included), each tripler diode's peak reverse voltage and every device's peak current per emitter,
all read outside the drawn cells (build/signoff/wesmul/spec/chain/CORNER/run.log). The chain at each
corner, from the same run:

| corner | pout | rej_f1 | rej_f2 | spur | DC power | largest peak Vcb | stage 2 current, quiescent and driven | driver cascode base move |
|---|---|---|---|---|---|---|---|---|
| tt | 9.8 dBm | 56.1 dB | 45.7 dB | 68.5 dB | 142 mW | 2.29 V | 8.7 and 18.0 mA | 3.5 mV |
| ss_cold | 9.5 dBm | 49.3 dB | 42.0 dB | 72.8 dB | 122 mW | 2.10 V | 8.1 and 17.2 mA | 1.6 mV |
| ss_hot | 4.1 dBm | 54.7 dB | 43.9 dB | 78.9 dB | 102 mW | 1.90 V | 8.5 and 10.6 mA | 3.1 mV |
| ff_cold | 11.7 dBm | 40.7 dB | 36.5 dB | 69.0 dB | 207 mW | 2.94 V | 9.0 and 31.3 mA | 3.1 mV |
| ff_hot | 9.4 dBm | 52.1 dB | 37.4 dB | 78.2 dB | 161 mW | 2.54 V | 9.8 and 17.5 mA | 2.8 mV |

At ff_cold the chain is driven hard: stage 2's mean current rises from 9.0 to 31.3 mA, and the chain
draws 207 mW (the DC power row binds tt alone). No HBT exceeds 3.8 V of peak Vcb (BVCBO minimum,
SG13G2 Process Specification, section 3.1), now that each cascode base moves with its bypass's
drawn return. Each tripler diode is a collector-base junction with its base tied to its emitter, so
its reverse drop, its twin's forward drop, falls on that junction, and the emitter-base junction
sees none. Read at the cells' pins, junction charge included, the peak current per emitter exceeds
3.5 mA in amp75 at ff_cold (stage 2 at 5.44 mA, stage 1 at 4.05 mA), at ff_hot (stage 2's Q2 at
3.56 mA) and at tt with 23 GHz in (stage 2's Q2 at 3.84 mA). The tripler diodes peak at 3.39 mA
(ff_cold) and 3.79 mA with fast HBTs and slow passives at -40 C and 23 GHz in (make crossings),
and the driver at 1.88 mA. doc/datasheet.md tabulates every HBT's stress, the bias cells'
Q3, Q4, Qa and Qb included, with what each base sees; Qf's current cannot be read outside the drawn
bias cell, and the datasheet says so.

The whole output spectrum of each corner's window was computed again from its chain_wave.txt. Apart
from the multiples of fin, the largest lines at tt lie at half-integer multiples of fin, 3.5 fin
(87.5 GHz) 68.5 dB under the output, 2.5 fin 70.1 dB and 4.5 fin 72.8 dB under. At ss_cold a group
of lines spreads from 2.34 to 2.75 fin, the largest at 2.44 fin 72.8 dB under, while 2.5 fin itself
is 81.4 dB under. At ss_hot and ff_hot the half-integer lines are 101 dB or more under. At those two
corners and at ff_cold the largest other line is the skirt beside 3 fin (69.0 dB under at ff_cold).
Before the detect path the largest such line at tt lay 74.1 dB under the output. The largest line
after 3 fin is a harmonic above the band: 6 fin (150 GHz) 10.4 dB under the output at ff_cold and
18.2 to 24.7 dB under at ss_hot, ss_cold and tt, and 4 fin (100 GHz) 23.2 dB under at ff_hot. No row
bounds these harmonics. The 3 fin amplitude of the first and last four periods of each window agrees
within 0.01 %.

chain.sp runs trapezoidal integration at reltol 1e-4, set as a card because the reset before each
run drops options set in .control. The source rises over its first 1 ns, the driven window starts at
22 ns, after four thermal time constants of the HBTs (5.2 ns each), and holds 32 periods, and the run
ends in the middle of the trapezoid's flat top. At the default reltol of 1e-3 the chain read the
driver cascode's base move low (28.6 against 47 to 49 mV at tt), moved rej_f1 by 1.2 dB and stalled
at ff_cold (doc/failures.md). A start at 27 ns moved pout and both rejections by 0.08 dB or less at
tt, ss_hot and ff_cold with an earlier core and tolerance, and was not repeated.

The crossings of the ranges (fast and hot at 2.3 V, slow HBTs with fast passives and the reverse at
both ends of temperature, and ss_cold) were run once on this version with `make crossings`, the
detector bench included. Every row that they judge holds there, the bracket rows included
(mu_amp75_lbase 1.108 at worst, with fast HBTs and slow passives at -40 C), and doc/crossings.md gives
each figure with its corner. Every run finished, the chain at ss_cold with 27 GHz in, which had
stalled before, among them. The detector reads back within 1.13 dB there (slow HBTs with fast
passives at 125 C) and 1.11 dB with fast HBTs at 125 C and 2.3 V. DC power, which the specification
bounds at tt alone, reaches 214 mW with fast HBTs and slow passives at -40 C.

## Cascode cores and their bypass

Each cascode's base bypass sits inside its drawn core, and its return to the ground frame stands
outside the cell at the inductance of the drawn loop. The bypass was chosen for stability first and
gain second, from `make ctune` sweeps on the extracted cores (doc/ctune.md): mu at the drawn return
is 1.106 or more for the driver and 1.117 or more for amp75 at every corner, and the same over 0.7 to
1.4 times the return. amp75's stage 2 takes 650 fF through 1.5 ohm, because its earlier 1 pF fell to
0.94 at 1.4 times its return with fast HBTs and slow passives at -40 C. The driver keeps its 2 pF,
and an output damper (50 ohm through 30 fF) holds its mu above 100 GHz, where the drawn core's
collector wiring left the output nearly lossless. The figures are from the CI run (stab, five cells
extracted), and the gains are at tt.

| stage | bypass | return | least mu, drawn return | least mu, 0.7 to 1.4 times | gain at tt |
|---|---|---|---|---|---|
| driver | 1950 fF through 3.1 ohm | 7.5 pH, 0.25 ohm | 1.106 (ff_cold, 146 GHz) | 1.106 (ff_cold) | S21 13.4 dB at 25 GHz, with the detect path |
| amp75 stage 1 | 1004 fF through 3.1 ohm | 5.0 pH, 0.32 ohm | 1.117 (ss_hot, 34 GHz), amp75 | 1.117 (ss_hot), amp75 | MAG 10.1 dB at 75 GHz |
| amp75 stage 2 | 650 fF through 1.5 ohm | 4.4 pH, 0.39 ohm | as stage 1 | as stage 1 | MAG 18.1 dB; amp75's S21 19.5 dB |

![mu](doc/mu.png)

The driver's S21 with the detect path on its input stays 0.6 dB under the 14.0 dB that its schematic
gave on an ideal ground, and that budget stands on signoff/pending. amp75 gives 19.5 dB against its 17.2 dB.

## Detect path

The detect path tells the transceiver that its LO is present and at level. A capacitive tap on
rfin (45 fF into 545 fF, about 0.07 of the voltage at rfin) drives the bases of four interleaved
npn13G2 instances (Nx=2, 25 uA each), whose mean collector current rises with the square of the RF
voltage. An sg13_hv_pmos mirror turns that current into 4.9 kohm of rsil over a level diode, and an
Nx=4 follower drives the transceiver's ADC input (2 pF in parallel with 100 kohm). The matched
reference is four more instances in the same row (drawn d r r d d r r d), biased alike with no RF:
it carries the bias current as a diode and sets the detector's base through an equal 300 ohm, and
its output stage is a replica of the detector's. vdet - vdet_ref therefore cancels the base-emitter
drop and its drift. The output resistor with its node's capacitance, and the follower into the ADC's
2 pF, filter the reading, whose 25 GHz ripple is under 1 mV peak to peak at 0 dBm (detector_wave.txt
of the CI run at tt).

The rise of a collector-loaded detector goes as R I / V_T squared, so the path makes its own bias
current, and its output resistor is rsil, which rises about 3100 ppm/K. A Widlar pair on iref (a
diode at iref and one Nx=8 instance over 3.7 kohm of rppd) gives 25 uA that rises about as T to the
power 0.75. A copy of it flows through a level diode over 4.6 kohm of rsil and 3.3 kohm of rppd, and
a follower at the diode's density repeats the 0.2 V across 8.6 kohm of rppd, so the bias is the
Widlar current times that ratio of rsil to rppd and rises about as T to the power 1.2. The two
base-emitter drops cancel, and their offset of 3.7 mV sigma moves the bias by about 2 %. Every
resistor of the path is rsil or rppd, which move 14 and 10 % over the resistor corners, so the bias
does not offset the output resistor's corner, and the slow corners read a few tenths of a dB higher
than the fast ones. The tap is the shunt arm of the driver's input match, which was retuned around
it (400 ohm, 6 fF, a 1.5 pF DC block and 380 pH), so the driver is matched only with the path
attached, and every bench that places the driver by itself places the path too.

| pin | direction | function |
|---|---|---|
| iref_det | in | flat 100 uA reference from the transceiver's bandgap; the node sits one base-emitter drop above ground |
| vdet | out | detector output, into the ADC input |
| vdet_ref | out | reference output, into the ADC input |

The transceiver takes a zero reading, vdet - vdet_ref with its LO off, and reads the input power
back from the reading less the zero reading through one curve made at tt, 27 C and 2.5 V,
wesmul/tables/detector.json (`make detector-cal`, tools/detector_cal.py, generated from the
detector bench at tt). The curve runs from -12 to +8 dBm, 2 dB past the rows' range on each side, and
records the sha256 of every file its circuit comes from, so a change to the path, the driver or
their cells makes it stale and the benches that read it fail with a message that names
`make detector-cal`. The offsets of each part drop out with the zero reading, and only its gain
error stays.

bench/detector.sp drives the path through 50 ohm with chain.sp's trapezoid, with the driver, its
bias cell and the tripler behind rfin, first with the LO off, then from -12 to +8 dBm in 2 dB steps
of 100 periods each, and in a second run from -10 to 0 dBm for the settling time. The tripler drives
50 ohm there instead of amp75's first stage, which moved no reading by more than 0.02 dB at tt and
cost a third of the run. Its post script (wesmul/detector.py) reads each step back through the
committed curve.

The path at each corner, from the CI run (detector and stab benches, the path's schematic with the
five drawn cells extracted). The read-back error is the largest of the steps at -6, 0 and +6 dBm
through the committed curve, and a negative S21 change is a gain that the path brings.

| corner | zero reading | least 2 dB step | read-back error | settling | supply current | S21 without less with the path | input return loss, 23 to 27 GHz |
|---|---|---|---|---|---|---|---|
| tt | 14.5 mV | 3.75 mV | 0.00 dB | 1.2 ns | 1.45 mA | -0.14 dB | 16.4 dB |
| ss_cold | 3.1 mV | 3.95 mV | 0.88 dB | 1.3 ns | 1.45 mA | -0.18 dB | 16.1 dB |
| ss_hot | -6.7 mV | 4.22 mV | 0.86 dB | 1.6 ns | 1.37 mA | -0.37 dB | 16.3 dB |
| ff_cold | 18.5 mV | 3.78 mV | 0.12 dB | 0.9 ns | 1.62 mA | 0.05 dB | 14.0 dB |
| ff_hot | 60.1 mV | 3.57 mV | 0.70 dB | 1.2 ns | 1.68 mA | -0.11 dB | 16.6 dB |

![detector curve](doc/detector_curve.png)

The supply current is the largest over the run, which reaches +8 dBm, and includes the path's own
100 uA reference. The zero reading differs between corners because the two followers run at
different currents, and it drops out of every reading. In the chain's 10 mismatch samples at tt the
zero reading runs from -15.5 to +97.9 mV, and the 0 dBm reading, less it, reads back within 0.68 dB
(sample 4). The largest errors are at +6 dBm, where the HBTs' large-signal rectification moves with
temperature more than the small-signal one that the bias law follows: ss_cold reads 0.88 dB high
there. At ss_hot the pmos mirror into the output resistor is left 0.31 V at +6 dBm and 2.3 V,
against 0.65 V with the LO off (a design run of the detector bench that saves the path's nodes), so
the top steps read low at that corner, 0.86 dB at +6 dBm. The chain's DC power at tt is 141.8 mW
with the path, against 139.7 mW without it. doc/datasheet.md gives the curve at every step and
corner, the read-back error at every step and the response to an LO step.

The path's own HBTs were read over the whole first run of the detector bench (LO off, then -12 to +8
dBm) at the five corners, in design runs of that bench that also save the path's nodes and collector
currents (path schematic, five drawn cells extracted). Every HBT stays inside BVCBO (1.60 V peak Vcb
at most) and 3.5 mA per emitter (0.67 mA at most, the detector's output follower at +8 dBm at
ff_cold), and no base-emitter junction is reversed. The two output followers (2.42 V peak Vce), the
detectors (1.88 V), the Widlar transistor (1.64 V) and the bias follower (1.60 V) exceed BVCEO's 1.4
V, each with its base held by 300 ohm, about 5 kohm of rsil, the iref diode or the level diode, as
the bias cells' own HBTs are.

## Model

wesmul/model.py is a behavioural model of the chain with one table for each corner, fitted at that
corner's own process, temperature and supply from block runs at 23, 25 and 27 GHz that the model
bench makes on the same netlists as the chain (the five drawn cells extracted). It reads as its
equations: the driver's output power is a curve of the input's (P_drv = AMAM_drv(P_in)), the
tripler's output at 3 fin a curve of the power that it takes (P_3 = C_trip(P_drv)), and amp75's
output a curve of the power that it takes at 3 fin (P_out = AMAM_amp(P_3)). Each curve comes from
one stepped transient, with the driver loaded by the tripler and the tripler by amp75's first stage,
and amp75 fed from 50 ohm into 50 ohm. Away from a table's temperature and supply, each stage moves
by its small-signal gain and quiescent current, from .ac and transient runs against temperature and
supply, and its saturated level follows the output stage's share of the gain (all of it for the
driver, half for amp75). The output at fin and 2 fin is the tripler's leak times amp75's
small-signal gain there. Between the two tables of ss or ff, both are moved to the asked temperature
and weighted by distance.

`python -m wesmul.model --pin 0 --fin 25e9 --corner ff --temp 125` prints the model's output power,
both rejections, the driver's and tripler's outputs and the added phase noise, each marked as the
model's, and `wesmul.model.predict(pin_dbm, fin, corner, temp, vcc=None)` returns the same as a
dict. Input power outside the tables (-7 to +8 dBm, -7 to +6 dBm at ff_cold, where the driver's
output stops rising), fin outside 23 to 27 GHz, temperature outside -40 to 125 C, supply outside 2.3
to 2.7 V and an unknown corner are refused with a message and a non-zero exit. The tables in
wesmul/tables/ are generated by `make model` (tools/model_tables.py), and each names the run that
made it.

The model also carries the detect path's curve at each corner, the reading less the zero reading
against the available input power at 25 GHz from -12 to +8 dBm, which the model bench takes from
its own run of bench/detector.sp at the table's temperature and supply. Between the two tables of ss
or ff the reading is weighted in dB by temperature. tt has its 27 C table alone, so at another
temperature the 27 C curve is used unchanged, and the printout says so, as it does where a table's
own supply stands for another supply or the 25 GHz curve for another fin. `--vdet MV` reads an input
power back through the transceiver's one calibration curve, wesmul/tables/detector.json, not
through the model's curves.

Model against the transistors, in the CI run (model bench, output power at 0 dBm in; the
transistor figure is the bench's own chain transient on the five extracted cells):

| point | model | transistors | difference | CPU of the run |
|---|---|---|---|---|
| tt, 25 GHz | 9.88 dBm | 9.80 dBm | 0.07 dB | 99 s |
| ss_cold | 9.45 dBm | 9.54 dBm | 0.09 dB | 128 s |
| ss_hot | 3.96 dBm | 4.12 dBm | 0.16 dB | 106 s |
| ff_cold | 11.91 dBm | 11.66 dBm | 0.25 dB | 143 s |
| ff_hot | 9.34 dBm | 9.30 dBm | 0.04 dB | 119 s |
| tt, 23 and 27 GHz | 9.79 and 9.29 dBm | 9.62 and 9.56 dBm | 0.17 and 0.27 dB | 57 and 56 s |
| tt, 80 C, no table there | 8.60 dBm | 8.59 dBm | 0.01 dB | 55 s |

One model run took 55 to 143 CPU-seconds there (cpu_s, which the bench prints), its detector run 41
to 55 of them, with the rest of CI beside it, within the plan's 3 CPU-minutes. The model's
rejections come from the linear leak path alone and read several dB above the bench's chain, because
the driven amp75 also mixes fin and 2 fin with 3 fin. They are printed for the record and bound
nothing; the chain's own rejections are the signed-off ones.

## Phase noise

ngspice has no periodic noise analysis, so the added phase noise is an estimate. The output's phase
noise is the input's raised by 20 log10(3), power-summed with an additive floor of
10 log10(9 N_drv/(2 P_drv) + N_amp/(2 P_out)), where N_drv and N_amp are the .noise densities that the
driver and amp75 deliver into their loads at their quiescent points (each fed from 50 ohm, the driver
loaded by the tripler with its diodes unbiased) and P_drv and P_out are the model's. The estimate
includes the thermal and shot noise of every device and resistor at the carrier. It leaves out
flicker and bias noise upconverted by the driven stages, the cyclostationary noise of the
compressed HBTs and the switching diodes, and AM-to-PM conversion, none of which .noise can show.
Both kit resistors make their full thermal noise in .noise: the model bench checks rppd and rsil
against 4kTR at each corner's temperature and fails beyond 5 %.

The model's floor at 0 dBm in and 25 GHz is -161.2 dBc/Hz at tt, -160.7 and -157.0 dBc/Hz at ss
(-40 and 125 C) and -162.7 and -160.8 dBc/Hz at ff (-40 and 125 C), flat from 100 kHz to 10 MHz
(`python -m wesmul.model`, tables made on the five drawn cells).

## Bias networks compared

`make iq-sweep` simulates the chain on the compensated cells beside the same chain on the usual
resistor-fed mirror (design/bias_mirror.sp), from -40 to 125 C at 2.3, 2.5 and 2.7 V and at tt, ss
and ff (corners tt, ss_cold and ff_cold), and prints each network's largest drift off its own tt,
2.5 V, 27 C current. At tt and 2.5 V alone the two look alike: the mirror holds the driver within
-2.7 and +3.5 % of its 12.09 mA over temperature, the cell within -2.8 and +4.0 % of its 17.26 mA.
Over supply and process the difference shows:

| stage | cell at tt, 2.5 V, 27 C | cell range | cell drift | mirror at tt, 2.5 V, 27 C | mirror range | mirror drift |
|---|---|---|---|---|---|---|
| driver | 17.26 mA | 16.11 to 18.94 mA | 9.7 % | 12.09 mA | 8.37 to 16.27 mA | 34.6 % |
| amp75 stage 1 | 5.30 mA | 4.93 to 5.82 mA | 9.8 % | 4.39 mA | 3.14 to 5.93 mA | 35.0 % |
| amp75 stage 2 | 8.75 mA | 8.08 to 9.78 mA | 11.8 % | 6.66 mA | 4.47 to 9.58 mA | 43.8 % |

The cell's worst point is ff at 2.7 V and 125 C, the mirror's ff at 2.7 V and -40 C (`make iq-sweep`
on this version, the five drawn cells extracted, with the mirror as a schematic beside them). The sign-off rows iq_driver, iq_amp1 and iq_amp2
take each process's own 27 C, 2.5 V current as their reference instead.

## Datasheet

doc/datasheet.md is written by `make datasheet` (tools/datasheet.py) from the whole sign-off run of
the CI run above, from `make iq-sweep` and from the model. It holds the pin table, operating conditions,
every row with its minimum, typical and maximum and its source, DC power at each corner, the cascode
cores' bypass table with mu against frequency at the drawn returns and over 0.7 to 1.4 times them,
the stress of every HBT against the kit's breakdown figures, the model's long records against input power,
fin and temperature, the added phase noise and a comparison with the reference design's Table I.

## Drawn core

The drawn core is the tripler's diode pair, the bias cell and the three cascode cores of the
amplifiers, each drawn by a short gdstk script in layout/ from the kit's PCells, read at run time.
`make layout` writes build/gds/CELL.gds, which is never committed, and the pictures below (generated
by tools/layout_png.py). Every cell passes the kit's DRC and LVS in `signoff run signoff/CELL.toml`,
whose extracted netlists then run every bench. The figures are from the CI run.

| cell | size | area | DRC | LVS | wiring capacitance | its own row, extracted |
|---|---|---|---|---|---|---|
| tripler_core | 52.3 x 12.2 um | 638 um² | clean | match | 13.8 fF | rej_f2 33.4 dB worst (ff_cold) |
| bias_cell | 114.4 x 41.6 um | 4757 um² | clean | match | 142.9 fF | bias_loop 73.5 deg worst (ff_hot) |
| cascode_driver | 37.2 x 95.7 um | 3560 um² | clean | match | 152.2 fF | mu 1.106 worst (ff_cold) |
| cascode_amp1 | 27.0 x 61.1 um | 1650 um² | clean | match | 62.8 fF | mu of amp75 1.117 worst (ss_hot) |
| cascode_amp2 | 22.0 x 67.1 um | 1474 um² | clean | match | 79.9 fF | mu of amp75 1.117 worst (ss_hot) |

![tripler_core](doc/tripler_core.png)

tripler_core holds eight npn13G2 of two emitters in one row, in the order 1 2 2 1 1 2 2 1, so both
diodes share their centroid under the x pin, inside a ring of substrate taps. Each instance is a
collector-base diode: a Metal1 strap ties its base to its emitter under the emitter's via stack at
one end of the emitter plate, and the collector reaches its own via stack through a tab beyond the
other end. Each diode reaches x through a balanced Metal3 tree above the row and gnd through one
below, 25.33 um and 24.73 um from every instance. Extraction gives capacitance only, so the script
prints these lengths, tests/test_tripler_layout.py holds the two diodes within 0.5 um of each other,
and tripler.sp carries the trees' inductance as two ind_q of 10 pH. The layout fault of
signoff/tripler_core.toml draws diode one's connection to x and diode two's to gnd 0.60 um longer,
and that test catches it.

![bias_cell](doc/bias_cell.png)

bias_cell holds Qa and the five Qb in one row with two dummies, which put Qa on the centroid of the
Qb, with Qf at the end of the row. The pmos mirror is four fingers of 50 um drawn A B B A along the
row, under one n-well whose tap runs their whole length. Q3 and Q4 stand side by side in one
orientation beside the 40 by 40 um compensation capacitor. Q3's base and emitter resistors differ
from stage to stage, so they stand beside each stage in wesmul.sp, and one drawn cell serves all
three stages.

| pin | use |
|---|---|
| vcc, gnd | supply, and gnd also ties the substrate |
| iref | the 100 uA reference in, two base-emitter drops above gnd |
| vb | Q4's emitter, the stage's base bias through its choke |
| base, emitter | Q3's base and emitter, to the stage's two resistors in wesmul.sp |
| ve | the stage's grounded emitter end |

The extracted bias_cell holds two nets that touch no device, of 1.2 and 4.9 fF to ground. They are the
bodies of its two rppd resistors (9 and 36 um long), which Magic extracts as nodes of their own beside
the resistors' terminals: their capacitance follows each body's length, they couple to that resistor's
own terminals alone, and the cascode cores' extraction shows one such net beside each rsil and none in
a core without one. The rppd and rsil models carry their body capacitance themselves, and a floating
node loads nothing, so they stay.

![cascode_driver](doc/cascode_driver.png) ![cascode_amp1](doc/cascode_amp1.png) ![cascode_amp2](doc/cascode_amp2.png)

Each cascode core (layout/cascode.py, one script for the three) holds Q1 and Q2 as the schematic's
instances, each device's copies in one row with balanced trees, so every copy's emitter, base and
collector connections are alike (within 0.01 um), inside a ring of substrate taps. The mid
connection between the rows is 6.9 um. The base bypass sits above Q2, its bottom plate on a Metal5
return that runs into a row of via stacks down to the pin cret on Metal1 (90 stacks under the
driver's, 66 and 53 under amp75's). Extraction gives capacitance only, so the script prints each
return's length, width, inductance and resistance, the length and inductance of every RF connection
(none is over 20 um), and each connection's mean current per um of width against the kit's rating
for its metal (SG13G2 Process Specification, section 2.15, at most 1.97 against 2.0 mA/um in the
driver's straps). The whole bypass loop, casc wiring and return together, stands outside the cell in
driver.sp and amp75.sp as lreturn and rreturn: 7.44, 5.00 and 4.36 pH drawn, carried as 7.5, 5.0
and 4.4 pH with 0.25, 0.32 and 0.39 ohm. tests/test_cascode_layout.py holds the copies' connections
within 0.5 um and each drawn loop within its schematic value. The layout fault of
signoff/cascode_driver.toml draws the row of via stacks a capacitor's length too far in every core,
which takes the bypass loops to 23.2, 16.3 and 13.5 pH, and that test catches it.

| pin | use |
|---|---|
| base, emit | Q1's base and emitter, to the input match and the emitter inductor |
| mid | Q1's collector and Q2's emitter |
| casc | Q2's base, to the divider |
| cret | the bypass's bottom plate, to ground through the drawn return |
| coll | Q2's collector, to the output network |
| gnd | substrate taps |

## Using it

On a machine with ngspice, the IHP SG13G2 kit under $PDK_ROOT, the sign-off command `signoff`,
GNU make and Python 3, a fresh clone needs two commands:

```
make bench    # the chain at tt: output power, rejections, currents and stresses
make test     # pytest, the layouts and signoff run on every configuration in signoff/
```

The first make builds the project's own Python environment in .venv from requirements.txt, where
every version is pinned, and every target runs in it. Nothing else is installed by hand. `signoff`
is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending.

| command | what it does |
|---|---|
| `make bench CORNER=ss TEMP=-40 VCC=2.3` | the whole chain at one corner (tt, ss or ff, default tt, at the corner's own temperature and supply unless given): output power at 75 GHz, both rejections, the spur rejection, each stage's quiescent and driven current |
| `python -m wesmul.model --pin 0 --fin 25e9 --corner ff --temp 125` | the model's output power, both rejections, the driver's and tripler's outputs, the detector's reading and the added phase noise, each marked as the model's; `--vcc` defaults to the corner's own supply |
| `make model` | the model bench at the five corners, and its fresh tables copied into wesmul/tables/ |
| `make datasheet` | doc/datasheet.md and its plots, from the last whole sign-off run (`SIGNOFF_RUNS`, default build/signoff), build/iq_sweep and the model; a missing input stops it and names the target that makes it |
| `make iq-sweep` | each stage's quiescent current from -40 to 125 C at 2.3, 2.5 and 2.7 V and at tt, ss and ff, with the compensated cell and with the usual resistor-fed mirror (design/bias_mirror.sp), and each network's largest drift off its own tt, 2.5 V, 27 C current side by side |
| `make stability` | S-parameters of the driver and of amp75 from 1 to 150 GHz, and mu from scikit-rf's S-matrix |
| `make char` | fT, fmax, gm, maximum gain at 75 GHz and power per mA against current density of one npn13G2 emitter at tt and ss_hot, written to doc/char_tt.csv and doc/char_ss_hot.csv |
| `make layout` | the five drawn cells into build/gds, and their pictures in doc/ |
| `make extract` | the capacitance-only netlists of the five cells into build/extracted, and the kit's DRC on each |
| `make ctune STAGE=driver` | one stage's base bypass (driver, amp1 or amp2) swept over capacitance and series resistance at 0.7, 1 and 1.4 times its return, at tt and ff_cold, into doc/ctune.md; outside CI |
| `make crossings` | chain, iq, stab, loop, startup and detector once at the crossing corners (crossings/crossings.toml), written to doc/crossings.md; outside CI |
| `make detector-cal` | the detector bench at tt, 27 C and 2.5 V, and its curve written to wesmul/tables/detector.json, which every detector and chain run reads back through |
| `python -m wesmul.model --vdet 84` | an input power read back from a detector reading less the zero reading, in mV, through the committed tt curve; a reading outside the curve, a negative one and a non-number are refused |
| `make test` | pytest on the measurement code, the model and the layout, then the layout and `signoff run` on each configuration in signoff/ |

The specification has no logic, so there is no OpenROAD flow and no Icarus bench.

One chain run (bench/chain.sp at tt, 23.3 ns of transient at reltol 1e-4, five drawn cells
extracted, the detect path in the top level) took 186 CPU-seconds of user time against the plan's
budget of 2 CPU-minutes (ngspice alone on a copy of a tt run folder, with one other chain run beside
it), which stays on signoff/pending. One detector run took 41 CPU-seconds in the same way, with one
other detector run beside it, within its 3 CPU-minutes. `.ci/run` on a clean clone of this version,
with an empty HOME and no other simulation beside it, took 19 minutes 26 seconds of wall time on 8
cores and 96 CPU-minutes (user and system time of .ci/run and everything it started), within the
plan's 35 minutes and 180 CPU-minutes. A clone with an empty HOME ran `make bench` with nothing
installed by hand: make built .venv from requirements.txt, drew the cells and ran the chain at tt at
23, 25 and 27 GHz (the version before stage 2's bypass was resized, 13 minutes of wall time).
doc/datasheet.md is written from the CI run.

## Layout of the project

| folder | contents |
|---|---|
| design/ | one block a file: ind_q (lumped inductor, Q of 20 at 25 GHz and 12 at 75 GHz), bias_cell, bias_mirror, cascode_driver, cascode_amp1 and cascode_amp2 (the drawn cascode cores), driver, tripler_core, tripler, amp75, detector (the LO detect path), wesmul (top level, with each stage's Q3 resistors) |
| layout/ | kit.py (the kit's PCells, layers and wiring helpers for gdstk), tripler_core.py, bias_cell.py and cascode.py (the three cascode cores) |
| bench/ | plain ngspice decks: chain, iq, stab, loop, startup, detector, iq_sweep, char, noise and noise_resistors (templates filled by the model bench), and ref100u (the bench model of the 100 uA reference) |
| wesmul/ | harmonics.py (power at k fin, the rejections and the largest spur from the chain's waveform), stability.py (mu, K, the maximum gains and the interstage loop from Touchstone files), ctune.py (the bypass sweep's command bench), detector.py (the detector's read-back through its curve, the post script of the detector bench and the chain), model.py (the model and its command line), model_bench.py (the model's command bench), phase_noise.py (the floor from .noise), tables/ (the model's tables, generated by `make model`, and the detector's curve, generated by `make detector-cal`) |
| tests/ | pytest tests, with synthetic inputs in tests/cases/ (written by tests/cases/make_cases.py, make_noise_cases.py, make_gain_cases.py, make_match_cases.py and make_detector_cases.py, and by hand for the device-type test's netlists, devices_*.sp) and the planted faults in tests/faults/ |
| signoff/ | wesmul.toml (kind models), tripler_core.toml, bias_cell.toml, cascode_driver.toml, cascode_amp1.toml and cascode_amp2.toml (kind analog), the locked limits and the pending list |
| crossings/ | the crossing corners, outside signoff/ so that CI does not run them |
| ctune/ | the bypass sweep's configuration, outside signoff/ for the same reason |
| tools/ | table scripts for make iq-sweep, make char, make crossings and make ctune, the model's table generator, the datasheet generator and the layout picture |
| doc/ | datasheet.md and its plots, design_review.rst, failures.md, crossings.md, ctune.md, the characterisation tables and the layout pictures |
