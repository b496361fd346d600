# WESMUL datasheet

This file and its plots are written by `make datasheet` (tools/datasheet.py) from the sign-off run in
build/signoff, the quiescent-current sweep in build/iq_sweep and the model (wesmul.model).
The runs are listed under Sources. Do not edit it by hand.

WESMUL multiplies a 25 GHz local oscillator by three for an E-band transceiver on IHP SG13G2. A 25 GHz
cascode driver feeds a passive tripler of anti-parallel npn13G2 collector-base diodes, and a two-stage 75 GHz
cascode amplifier restores the level into 50 ohm. Each amplifier stage is biased by a
temperature-compensated cell, in which a bias HBT (Q3) shares the stage's emitter return and an emitter
follower (Q4) supplies both base currents. Each cell takes a 100 uA reference that is flat in
temperature. A detect path on rfin gives the transceiver a DC reading of the LO's level.

## Block diagram

```
           iref_drv            iref_amp1          iref_amp2          100 uA each
              |                    |                  |
         [bias_cell]          [bias_cell]        [bias_cell]
              | vb                 | vb1              | vb2
 rfin -+-> [driver] ---> [tripler] -------------> [amp75] ---> rfout
 50 ohm |   25 GHz     low-pass, diodes,          75 GHz       50 ohm
        |              high-pass T
   [detector] ---> vdet, vdet_ref
        |
     iref_det
```

## Pins

| pin | direction | function |
|---|---|---|
| rfin | input | 25 GHz drive from 50 ohm, 0 dBm, AC-coupled |
| rfout | output | 75 GHz into 50 ohm, AC-coupled |
| vcc | supply | 2.3 to 2.7 V |
| iref_drv | input | 100 uA reference current of the driver's bias cell, sunk into the cell |
| iref_amp1 | input | 100 uA reference current of amp75 stage 1's bias cell |
| iref_amp2 | input | 100 uA reference current of amp75 stage 2's bias cell |
| iref_det | input | 100 uA reference current of the detect path |
| vdet | output | the detector's DC output, into the transceiver's ADC |
| vdet_ref | output | the detector's matched reference output, into the transceiver's ADC |
| gnd | ground | every emitter return and the substrate |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 2.3 | 2.5 | 2.7 | V |
| ambient temperature | -40 | 27 | 125 | C |
| input frequency | 23 | 25 | 27 | GHz |
| input power, available from 50 ohm | | 0 | | dBm |
| reference current, each | | 100 | | uA |
| voltage across each reference source | 0.2 | | | V |
| load | | 50 | | ohm |

Each reference node sits two base-emitter drops above ground. The specification asks for at least
0.3 V between it and the supply at 2.3 V and -40 C (row headroom below).

Every figure below is simulated at these corners, each with the kit's process, resistor, capacitor
and HBT corner:

| corner | process | supply (V) | temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 2.5 | 27 | typ, typ, typ |
| ss_cold | ss | 2.3 | -40 | wcs, wcs, wcs |
| ss_hot | ss | 2.3 | 125 | wcs, wcs, wcs |
| ff_cold | ff | 2.7 | -40 | bcs, bcs, bcs |
| ff_hot | ff | 2.7 | 125 | bcs, bcs, bcs |

## Electrical characteristics

Every transistor figure simulates the extracted netlists of the five drawn cells (the cascode cores
cascode_driver, cascode_amp1 and cascode_amp2, tripler_core and bias_cell, capacitance only) with the
schematics of the matching networks, inductors, bypass returns and top level. The stab bench holds the
amplifiers alone, without tripler_core. The model row compares the model with the transistors. Min and max are taken over every corner, supply, temperature and sample that the row
names, typ is the tt value at 2.5 V and 27 C, and the worst run is the folder of the figure nearest its
limit. The status is that of the sign-off run, which ended SIGNOFF PASS.

| row | parameter | min | typ | max | limit | unit | status | source | worst run |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | output power at 3 fin (75 GHz) into 50 ohm, 0 dBm in, typical corner | 9.838 | 9.838 | 9.838 | at least 0 | dBm | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt |
| pout | output power at 3 fin (75 GHz) into 50 ohm, 0 dBm in | 4.12 | 9.838 | 11.7 | at least 0 | dBm | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/ss_hot |
| rej_f1 | output at 3 fin over output at fin (fundamental rejection) | 40.72 | 56.05 | 56.05 | at least 25 | dB | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/ff_cold |
| rej_f2 | output at 3 fin over output at 2 fin (second-harmonic rejection) | 36.49 | 45.7 | 45.7 | at least 25 | dB | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/ff_cold |
| rej_f1_mismatch | fundamental rejection in every fixed-seed mismatch sample, typical corner | 52.85 |  | 57.22 | at least 20 | dB | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt_sample_9 |
| rej_f2_mismatch | second-harmonic rejection in every fixed-seed mismatch sample, typical corner | 42.53 |  | 47.87 | at least 20 | dB | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt_sample_9 |
| pdc | DC power from the supply while driven, references included | 141.8 | 141.8 | 141.8 | at most 150 | mW | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt |
| pout_band | output power at 69 and 81 GHz (23 and 27 GHz in) | 9.594 |  | 9.649 | at least -4 | dBm | stretch, met: | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt_fin_27000000000.0 |
| iq_driver | 25 GHz driver quiescent current, untrimmed, off its 27 C, 2.5 V value | 0 | 0 | 8.734 | at most 20 | % | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/iq/ff_cold_temp_125_vdd_2.7 |
| iq_amp1 | 75 GHz amplifier first-stage quiescent current, untrimmed, off its 27 C, 2.5 V value | 0 | 0 | 8.8 | at most 20 | % | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/iq/ff_cold_temp_125_vdd_2.7 |
| iq_amp2 | 75 GHz amplifier second-stage quiescent current, untrimmed, off its 27 C, 2.5 V value | 0 | 0 | 9.169 | at most 20 | % | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/iq/ff_cold_temp_125_vdd_2.7 |
| headroom | supply minus the highest bias-cell input node (two base-emitter drops), 2.3 V, -40 C | 0.5995 |  | 0.62 | at least 0.3 | V | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/iq/ss_cold_temp_-40_vdd_2.3 |
| mu_driver | least Edwards-Sinsky mu of the 25 GHz driver, 1 to 150 GHz | 1.106 | 1.122 | 1.126 | at least 1.05 |  | met | extracted cascode cores and bias_cell | wesmul/spec/stab/ff_cold |
| mu_amp75 | least Edwards-Sinsky mu of the two-stage 75 GHz amplifier, 1 to 150 GHz | 1.117 | 1.129 | 1.145 | at least 1.05 |  | met | extracted cascode cores and bias_cell | wesmul/spec/stab/ss_hot |
| bias_loop | least phase margin of the three bias-cell feedback loops | 71.33 | 76.58 | 82.58 | at least 45 | deg | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/loop/ff_cold |
| startup | largest stage-current error at 2 us, after a 1 us supply ramp, against its final value | 0 |  | 0 | at most 5 | % | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/startup/ss_cold |
| model | model's output power against the transistor chain's at the same corner, absolute | 0.0428 | 0.0729 | 0.253 | at most 1.5 | dB | met | model | wesmul/spec/model/ff_cold |
| interstage_amp75 | encirclements of +1 by the product of the reflections facing each other at amp75's interstage, 1 to 150 GHz | 0 | 0 | 0 | at most 0 |  | met | extracted cascode cores and bias_cell | wesmul/spec/stab/tt |
| mu_driver_lbase | least Edwards-Sinsky mu of the driver, 1 to 150 GHz, with each bypass return at 0.7 and 1.4 times its drawn inductance | 1.106 |  | 1.127 | at least 1.05 |  | met | extracted cascode cores and bias_cell | wesmul/spec/stab/ff_cold_lbase_scale_0.7 |
| mu_amp75_lbase | least Edwards-Sinsky mu of amp75, 1 to 150 GHz, with each bypass return at 0.7 and 1.4 times its drawn inductance | 1.117 |  | 1.145 | at least 1.05 |  | met | extracted cascode cores and bias_cell | wesmul/spec/stab/ss_hot_lbase_scale_1.4 |
| interstage_amp75_lbase | encirclements of +1 at amp75's interstage, with each bypass return at 0.7 and 1.4 times its drawn inductance | 0 |  | 0 | at most 0 |  | met | extracted cascode cores and bias_cell | wesmul/spec/stab/tt_lbase_scale_0.7 |
| spur | output at 3 fin over the largest line at any other frequency of the window (every bin of fin/N up to 6 fin, DC and k fin left out) | 68.54 | 68.54 | 78.86 | at least 40 | dB | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt |
| spur_mismatch | spur rejection in every fixed-seed mismatch sample, typical corner | 72.08 |  | 79.39 | at least 40 | dB | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt_sample_8 |
| vcb_peak | largest peak collector-base voltage of any amplifier hbt while driven | 1.9 | 2.285 | 2.939 | at most 3.8 | V | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/ff_cold |
| vcb_peak_mismatch | largest peak collector-base voltage in every fixed-seed mismatch sample, typical corner | 2.153 |  | 2.442 | at most 3.8 | V | met | extracted cascode cores, tripler_core and bias_cell | wesmul/spec/chain/tt_sample_9 |
| model_band | model's output power against the bench's own chain at 23 and 27 GHz in, absolute | 0.1669 |  | 0.2695 | at most 1.5 | dB | met | model | wesmul/spec/model/tt_fin_27000000000.0 |
| model_temp | model's output power against the bench's own chain at 80 C, tables at 27 C | 0.0054 |  | 0.0054 | at most 1.5 | dB | met | model | wesmul/spec/model/tt_temp_80 |
| model_tables | output power from the committed tables against this run's fresh fit, absolute | 0 | 0 | 0 | at most 0.5 | dB | met | model | wesmul/spec/model/tt |
| model_pout | model's output power at 3 fin, 0 dBm in | 3.96 | 9.877 | 11.91 | at least 0 | dBm | met | model | wesmul/spec/model/ss_hot |
| det_step | least rise of vdet - vdet_ref for a 2 dB step of the input power, -10 to +6 dBm at 25 GHz | 3.571 | 3.754 | 4.219 | at least 2 | mV | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/detector/ff_hot |
| det_err | input power read back through the tt curve from the reading less the zero reading, against the true power, at -6, 0 and +6 dBm, absolute | 0 | 0 | 0.8777 | at most 2 | dB | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/detector/ss_cold |
| det_err_mismatch | the chain's 0 dBm reading read back through the tt curve against its available power, in every fixed-seed mismatch sample | 0.0169 |  | 0.6767 | at most 2 | dB | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/chain/tt_sample_4 |
| det_table | the committed curve against this run's own, largest read-back error over the nine steps | 0 | 0 | 0 | at most 0.5 | dB | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/detector/tt |
| det_settle | time for the reading to come within 10 % of its final value after the input steps from -10 to 0 dBm | 0.8951 | 1.201 | 1.575 | at most 20 | ns | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/detector/ss_hot |
| det_current | largest mean supply current of the detect path over the stepped run, its own reference included | 1.373 | 1.454 | 1.683 | at most 2 | mA | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/detector/ff_hot |
| det_loading | the driver's S21 at 25 GHz without the path less with it | -0.3674 | -0.1362 | 0.0517 | at most 0.3 | dB | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/stab/ff_cold |
| rl_in | least input return loss of the driver with the detect path, 23 to 27 GHz | 14.02 | 16.41 | 16.55 | at least 10 | dB | met | schematic of the detect path, with the drawn cells extracted | wesmul/spec/stab/ff_cold |

## DC power

The chain draws this from vcc while driven with 0 dBm, the four references and the detect path
included. The specification bounds DC power at tt alone.

| corner | process | supply (V) | temperature (C) | supply current (mA) | DC power (mW) | quiescent driver, stage 1, stage 2 (mA) | driven (mA) |
|---|---|---|---|---|---|---|---|
| tt | tt | 2.5 | 27 | 56.7 | 141.8 | 17.3, 5.3, 8.7 | 22.4, 7.4, 18.0 |
| ss_cold | ss | 2.3 | -40 | 53.2 | 122.5 | 16.1, 4.9, 8.1 | 21.3, 6.8, 17.2 |
| ss_hot | ss | 2.3 | 125 | 44.3 | 101.8 | 17.1, 5.3, 8.5 | 19.5, 5.8, 10.6 |
| ff_cold | ff | 2.7 | -40 | 76.8 | 207.4 | 17.4, 5.4, 9.0 | 25.3, 10.4, 31.3 |
| ff_hot | ff | 2.7 | 125 | 59.7 | 161.2 | 18.9, 5.8, 9.8 | 24.0, 8.1, 17.5 |

## Device stress

Each HBT's peaks while driven, the largest over the five corners (the corner in parentheses), against
the SG13G2 Process Specification, section 3.1: BVCEO 1.4 V, BVCBO 3.8 V and BVEBO 1.0 V
minimum, and 3.5 mA per emitter. Bold figures exceed their bound. BVCEO holds with the base open,
so a device above it is acceptable only with a low base impedance, which the last column gives. Each
tripler diode is a collector-base junction with its base tied to its emitter, and its reverse drop,
the forward drop of its twin, falls on that junction. The bias cells' figures are the chain's driven peaks too. Every bias-cell HBT sits above BVCEO at 2.7 V. Each base but Q3's is held by a feedback loop or a follower, and Q3's collector-base voltage stays under 0.9 V, while the quiescent-current rows, which would show an avalanche-driven bias, hold at ff, 2.7 V and 125 C.

| HBT | emitters | peak Vce (V) | peak Vcb (V) | reverse Veb (V) | peak current per emitter (mA) | base driven from | run |
|---|---|---|---|---|---|---|---|
| driver Q1 | 32 | **1.59** (ff_hot) | 0.88 (ff_hot) | | 1.88 (ff_cold) | 500 ohm choke to the bias follower, and the 50 ohm input match | chain, driven |
| driver Q2 | 40 | **3.44** (ff_cold) | 2.72 (ff_cold) | | 1.62 (ff_cold) | divider of 259 and 607 ohm, and its bypass to cret (Cascode cores) | chain, driven |
| amp75 stage 1 Q1 | 10 | 1.35 (ff_hot) | 0.67 (ff_hot) | | **3.75** (ff_cold) | 1 kohm choke to the bias follower, and the input match | chain, driven |
| amp75 stage 1 Q2 | 10 | **2.58** (ff_cold) | 1.77 (ff_cold) | | **4.05** (ff_cold) | divider of 1.9 and 4.4 kohm, and its bypass to cret | chain, driven |
| amp75 stage 2 Q1 | 16 | **1.68** (ff_cold) | 1.02 (ff_hot) | | **5.24** (ff_cold) | 1 kohm choke to the bias follower, and the interstage | chain, driven |
| amp75 stage 2 Q2 | 16 | **3.69** (ff_cold) | 2.94 (ff_cold) | | **5.44** (ff_cold) | divider of 775 ohm and 2.3 kohm, and its bypass to cret | chain, driven |
| tripler diode 1 | 8 | 1.13 (ff_cold) | 1.13 (ff_cold) | 0 | 3.34 (ff_cold) | its own emitter | chain, driven |
| tripler diode 2 | 8 | 1.14 (ff_cold) | 1.14 (ff_cold) | 0 | 3.39 (ff_cold) | its own emitter | chain, driven |
| bias cell Q3 | 1 | **1.77** (ss_cold, amp75 stage 2) | 0.86 (ss_cold, amp75 stage 2) | | 0.55 (ff_hot, driver) | its base resistor to vb (16 kohm driver and stage 2, 10 kohm stage 1) | chain, driven |
| bias cell Q4 | 2 | **2.01** (ff_hot, driver) | 1.28 (ff_hot, driver) | | 0.49 (ff_cold, driver) | node x, the pmos mirror output with 2.4 pF to ve | chain, driven |
| bias cell Qf | 1 | **2.02** (ff_hot, driver) | 1.37 (ff_hot, driver) | | not read (collector on vcc, emitter on an inner net) | node iref, the 100 uA reference held by the Qa and Qf loop | chain, driven |
| bias cell Qa | 1 | **1.70** (ss_cold, driver) | 0.84 (ss_cold, driver) | | 0.10 (ff_cold, driver) | Qf's emitter at about 45 uA (about 0.6 kohm), with 19 kohm to ground | chain, driven |
| bias cell Qb | 5 | **1.55** (ff_hot, driver) | 0.87 (ff_hot, driver) | | not read (collector on an inner net) | Qf's emitter, as Qa | chain, driven |

## Bias networks compared

`make iq-sweep` simulates the chain on the compensated cells beside the same chain on the usual
resistor-fed mirror (design/bias_mirror.sp), at tt, ss and ff, at 2.3, 2.5 and 2.7 V, from -40 to
125 C. The drift is the largest departure from each network's own current at tt, 2.5 V and 27 C. The
sign-off rows iq_driver, iq_amp1 and iq_amp2 instead take the same process at 27 C and 2.5 V as their
reference.

| stage | cell at tt, 2.5 V, 27 C (mA) | cell range (mA) | cell drift (%) | mirror at tt, 2.5 V, 27 C (mA) | mirror range (mA) | mirror drift (%) |
|---|---|---|---|---|---|---|
| driver | 17.26 | 16.11 to 18.94 | 9.7 | 12.09 | 8.37 to 16.27 | 34.6 |
| amp75 stage 1 | 5.30 | 4.93 to 5.82 | 9.8 | 4.39 | 3.14 to 5.93 | 35.0 |
| amp75 stage 2 | 8.75 | 8.08 to 9.78 | 11.8 | 6.66 | 4.47 to 9.58 | 43.8 |

## Cascode cores

Q1 and Q2 of each cascode stage and the bypass of Q2's base are drawn as one cell (cascode_driver,
cascode_amp1 and cascode_amp2, layout/cascode.py). The bypass is a cap_cmim in series with an rsil,
from casc to the pin cret inside the cell. Extraction gives capacitance only, so the return from cret
to the ground frame stands outside the cell, in design/driver.sp and design/amp75.sp, as a plain
inductor with the resistance of its metal and vias (lreturn and rreturn). Both are set from the
drawn loop that layout/cascode.py prints (bypass_loop_ph and return_mohm). The rows
mu_driver_lbase, mu_amp75_lbase and interstage_amp75_lbase run stab at every corner with all three
returns at 0.7 and 1.4 times their drawn inductance
(lbase_scale), the tolerance of that estimate.

The capacitance and resistance are the kit's values at tt for the drawn sizes, from the cmim density
and the rsil sheet and end resistance. The two stages of amp75 share one mu, that of the whole
amplifier, and every return moves with the same scale. The stage gain is that of the stage alone
between 50 ohm ports at its frequency at tt, MAG where it is unconditionally stable there and MSG
elsewhere. `make ctune` sweeps each stage's bypass over capacitance, series resistance and return
inductance at tt and ff_cold, and doc/ctune.md (Cascode base bypass sweep) gives the sweeps behind
these choices.

| stage | bypass as drawn | capacitance (fF) | series resistance (ohm) | return inductance (pH) | return resistance (ohm) | least mu, drawn returns | least mu, 0.7 to 1.4 times | amplifier S21 at tt (dB) | stage gain at tt (dB) |
|---|---|---|---|---|---|---|---|---|---|
| driver | cap_cmim 36 x 36 um, rsil 4 x 0.5 um | 1950 | 3.12 | 7.5 | 0.25 | 1.106 (ff_cold, 146 GHz) | 1.106 (ff_cold, drawn, 146 GHz) | 13.4 (driver at 25 GHz) | MAG 15.1 |
| amp75 stage 1 | cap_cmim 25.82 x 25.82 um, rsil 4 x 0.5 um | 1004 | 3.12 | 5.0 | 0.32 | 1.117 (ss_hot, 34 GHz) | 1.117 (ss_hot, 1.4 times, 34 GHz) | 19.5 (amp75 at 75 GHz) | MAG 10.1 |
| amp75 stage 2 | cap_cmim 20.76 x 20.76 um, rsil 8.33 x 0.5 um | 650 | 1.50 | 4.4 | 0.39 | 1.117 (ss_hot, 34 GHz) | 1.117 (ss_hot, 1.4 times, 34 GHz) | 19.5 (amp75 at 75 GHz) | MAG 18.1 |

## Detect path

The detect path samples the 25 GHz input at rfin and gives a DC voltage that rises with the input
power. A matched reference, biased alike with no RF, gives vdet_ref, so the reading, vdet - vdet_ref
in mV, cancels the base-emitter drop. The transceiver takes a zero reading with its LO off and reads
the input power back from the reading less the zero reading, through one curve made at tt, 27 C and
2.5 V (wesmul/tables/detector.json, written by `make detector-cal`). Each output drives an ADC input of
2 pF in parallel with 100 kohm.

| pin | top-level net | direction | function |
|---|---|---|---|
| rfin | rfin | input | the LO at the driver's input, tapped lightly |
| vdet | vdet | output | detector output, into its ADC input |
| vdet_ref | vdet_ref | output | reference output, biased as vdet with no RF, into its own ADC input |
| vcc | vcc | supply | 2.3 to 2.7 V |
| iref | iref_det | input | 100 uA reference current, flat in temperature, sunk into the path |
| gnd | gnd | ground | every return and the substrate |

The detector bench starts with the LO off for the zero reading, then steps the input from -12 to
+8 dBm at 25 GHz in 2 dB steps from 50 ohm, with the driver, its bias cell and the tripler behind
rfin, and the rows judge -10 to +6 dBm. The stab bench gives the loss of the driver's S21 at 25 GHz
to the path and the input return loss with the path attached. The path's tap is the shunt arm of the
driver's input match, so a negative loss is a gain that the path brings. Every figure of this
section comes from the detector runs wesmul/spec/detector/CORNER and the stab runs wesmul/spec/stab/CORNER, on the
schematic of the detect path, with the drawn cells extracted.

| corner | supply (V) | temperature (C) | zero reading (mV) | least rise of a 2 dB step (mV) | read-back error at -6, 0 and +6 dBm (dB) | settling (ns) | current from vcc (mA) | driver S21 lost to the path (dB) | input return loss, 23 to 27 GHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5 | 27 | 14.473 | 3.75 | 0.00 | 1.2 | 1.454 | -0.136 | 16.4 |
| ss_cold | 2.3 | -40 | 3.071 | 3.95 | 0.88 | 1.3 | 1.452 | -0.184 | 16.1 |
| ss_hot | 2.3 | 125 | -6.720 | 4.22 | 0.86 | 1.6 | 1.373 | -0.367 | 16.3 |
| ff_cold | 2.7 | -40 | 18.520 | 3.78 | 0.12 | 0.9 | 1.620 | 0.052 | 14.0 |
| ff_hot | 2.7 | 125 | 60.066 | 3.57 | 0.70 | 1.2 | 1.683 | -0.114 | 16.6 |

At tt the committed curve agrees with the run's own within 0.00 dB over every step (det_table_db).

### Detector curve

![Detector reading less its zero reading against available input power, and the input power read back through the committed tt curve less the true one, at the five corners (detector, wesmul/spec/detector/CORNER, schematic of the detect path, with the drawn cells extracted); the grey lines are 2 dB either side.](detector_curve.png)

*Detector reading less its zero reading against available input power, and the input power read back through the committed tt curve less the true one, at the five corners (detector, wesmul/spec/detector/CORNER, schematic of the detect path, with the drawn cells extracted); the grey lines are 2 dB either side.*

The reading less the zero reading at each step, in mV. The available input power of each step is its
nominal level within 0.01 dB at every corner (det_pin_LEVEL_dbm).

| step (dBm) | tt, 27 C | ss_cold, -40 C | ss_hot, 125 C | ff_cold, -40 C | ff_hot, 125 C |
|---|---|---|---|---|---|
| -12 | 3.94 | 3.73 | 3.95 | 4.21 | 3.96 |
| -10 | 6.26 | 5.99 | 6.42 | 6.68 | 6.24 |
| -8 | 10.02 | 9.94 | 10.64 | 10.47 | 9.81 |
| -6 | 16.32 | 16.90 | 17.80 | 16.47 | 15.55 |
| -4 | 27.44 | 29.71 | 29.99 | 27.25 | 25.18 |
| -2 | 48.03 | 53.38 | 51.07 | 48.65 | 43.06 |
| 0 | 84.54 | 94.20 | 86.94 | 85.04 | 75.48 |
| 2 | 145.99 | 164.25 | 144.65 | 150.49 | 129.54 |
| 4 | 248.59 | 290.09 | 230.47 | 254.51 | 215.29 |
| 6 | 410.27 | 510.84 | 331.82 | 422.00 | 345.22 |
| 8 | 672.28 | 819.86 | 417.03 | 704.74 | 538.71 |

### Read-back error

The input power read back through the committed curve (wesmul/tables/detector.json, 9c915435f03d) by the
detector's own reader (wesmul.detector), less the available input power, in dB. The row det_err
judges the steps at -6, 0 and +6 dBm.
A reading outside the curve cannot be read back, so the transceiver gets no input power at -12 dBm at ss_cold, +8 dBm at ss_cold, +8 dBm at ff_cold.

| step (dBm) | tt, 27 C | ss_cold, -40 C | ss_hot, 125 C | ff_cold, -40 C | ff_hot, 125 C |
|---|---|---|---|---|---|
| -12 | +0.00 | outside the curve | +0.01 | +0.29 | +0.01 |
| -10 | +0.00 | -0.19 | +0.10 | +0.28 | -0.01 |
| -8 | +0.00 | -0.03 | +0.25 | +0.18 | -0.09 |
| -6 | +0.00 | +0.14 | +0.34 | +0.03 | -0.19 |
| -4 | +0.00 | +0.29 | +0.33 | -0.03 | -0.32 |
| -2 | +0.00 | +0.37 | +0.22 | +0.04 | -0.39 |
| 0 | +0.00 | +0.39 | +0.10 | +0.03 | -0.40 |
| 2 | +0.00 | +0.44 | -0.04 | +0.11 | -0.44 |
| 4 | +0.00 | +0.61 | -0.30 | +0.09 | -0.55 |
| 6 | +0.00 | +0.88 | -0.86 | +0.12 | -0.70 |
| 8 | +0.00 | outside the curve | -1.95 | outside the curve | -0.90 |

### LO step

![Detector reading at tt as the LO steps (dashed, the source envelope v(env)); it is within 10 % of its final value 1.2 ns after the step from -10 to 0 dBm (detector, wesmul/spec/detector/tt, schematic of the detect path, with the drawn cells extracted).](detector_step.png)

*Detector reading at tt as the LO steps (dashed, the source envelope v(env)); it is within 10 % of its final value 1.2 ns after the step from -10 to 0 dBm (detector, wesmul/spec/detector/tt, schematic of the detect path, with the drawn cells extracted).*

## Typical characteristics

### Output spectrum

![Output spectrum at tt, 0 dBm at 25 GHz in, every bin of fin/N over the last whole periods (chain, wesmul/spec/chain/tt, extracted cascode cores, tripler_core and bias_cell).](spectrum_tt.png)

*Output spectrum at tt, 0 dBm at 25 GHz in, every bin of fin/N over the last whole periods (chain, wesmul/spec/chain/tt, extracted cascode cores, tripler_core and bias_cell).*

### Output power

![Output power at 0 dBm in, against temperature at the five corners and against frequency at tt (chain, extracted cascode cores, tripler_core and bias_cell); the dashed line is the specification's 0 dBm.](pout_transistors.png)

*Output power at 0 dBm in, against temperature at the five corners and against frequency at tt (chain, extracted cascode cores, tripler_core and bias_cell); the dashed line is the specification's 0 dBm.*

### Quiescent current

![Quiescent current of each stage against temperature, compensated cell and resistor-fed mirror. Lines are at tt and 2.5 V, and bands cover tt, ss and ff at 2.3 to 2.7 V (iq_sweep, every run of the sweep, extracted cascode cores, tripler_core and bias_cell).](iq_sweep.png)

*Quiescent current of each stage against temperature, compensated cell and resistor-fed mirror. Lines are at tt and 2.5 V, and bands cover tt, ss and ff at 2.3 to 2.7 V (iq_sweep, every run of the sweep, extracted cascode cores, tripler_core and bias_cell).*

### Stability

![Edwards-Sinsky mu of the driver and of amp75 from 1 to 150 GHz at the five corners with every bypass return as drawn (solid), and dashed at 0.7 times and dotted at 1.4 times that inductance at the corners of least mu, ff_cold for the driver, and ss_hot for amp75 (stab, extracted cascode cores and bias_cell); the grey line is 1.05.](mu.png)

*Edwards-Sinsky mu of the driver and of amp75 from 1 to 150 GHz at the five corners with every bypass return as drawn (solid), and dashed at 0.7 times and dotted at 1.4 times that inductance at the corners of least mu, ff_cold for the driver, and ss_hot for amp75 (stab, extracted cascode cores and bias_cell); the grey line is 1.05.*

### Bias loops

![Return ratio of the three bias loops at tt, Tian probe at each Q3 base (loop, wesmul/spec/loop/tt, extracted cascode cores, tripler_core and bias_cell).](bias_loop.png)

*Return ratio of the three bias loops at tt, Tian probe at each Q3 base (loop, wesmul/spec/loop/tt, extracted cascode cores, tripler_core and bias_cell).*

### Start-up

![Stage currents after a 1 us supply ramp at ss_cold; the row reads them at 2 us (startup, wesmul/spec/startup/ss_cold, extracted cascode cores, tripler_core and bias_cell).](startup.png)

*Stage currents after a 1 us supply ramp at ss_cold; the row reads them at 2 us (startup, wesmul/spec/startup/ss_cold, extracted cascode cores, tripler_core and bias_cell).*

## Drawn core

![tripler_core](tripler_core.png)

*tripler_core, the anti-parallel diode pair with its symmetric series connections (drawn by
layout/tripler_core.py, pictured by `make layout`).*

![bias_cell](bias_cell.png)

*bias_cell, one compensated bias cell (drawn by layout/bias_cell.py, pictured by `make layout`).*

![cascode_driver](cascode_driver.png)

*cascode_driver, the driver's Q1 and Q2, four instances each in two rows, under the bypass capacitor
of Q2's base and its rsil (drawn by layout/cascode.py, pictured by `make layout`).*

![cascode_amp1](cascode_amp1.png)

*cascode_amp1, Q1 and Q2 of amp75's stage 1, two instances each, drawn in the same way.*

![cascode_amp2](cascode_amp2.png)

*cascode_amp2, Q1 and Q2 of amp75's stage 2, two instances each, drawn in the same way.*

## Model records

These records are too long for the transistor benches and come from the model alone, which is fitted
per corner from block simulations. The model row above gives its agreement with the transistors.

![Model: output power against input power at 25 GHz and against output frequency at 0 dBm, at each of the five corners at its own temperature and supply, and against temperature at 0 dBm and 25 GHz for tt, ss and ff at their own supply.](model_pout.png)

*Model: output power against input power at 25 GHz and against output frequency at 0 dBm, at each of the five corners at its own temperature and supply, and against temperature at 0 dBm and 25 GHz for tt, ss and ff at their own supply.*

Added phase noise at 0 dBm and 25 GHz, 27 C, from the model. The output carries the input's phase
noise raised by the multiplication by three, plus the chain's additive floor. The floor is an
estimate from .noise at the operating points, because ngspice has no periodic noise analysis.

| corner | multiplication (dB) | floor at 100 kHz (dBc/Hz) | floor at 1 MHz (dBc/Hz) | floor at 10 MHz (dBc/Hz) |
|---|---|---|---|---|
| tt | 9.54 | -161.2 | -161.2 | -161.2 |
| ss | 9.54 | -159.3 | -159.3 | -159.3 |
| ff | 9.54 | -161.9 | -161.9 | -161.9 |

## Comparison with the reference design

The reference design is that of "An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range". Its figures are measured on silicon unless
marked, and WESMUL's are simulated.

| figure | WESMUL | source | reference design | source |
|---|---|---|---|---|
| output power | 9.8 dBm at 75 GHz, tt (4.1 dBm at ss_hot) | chain, simulated, extracted cascode cores, tripler_core and bias_cell | 10.9 dBm at 77 GHz | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| output band | 9.6 dBm or more at 69 and 81 GHz, tt (nothing simulated beyond) | chain, simulated | 60 to 90 GHz | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| rejection of fin and 2 fin | 36.5 dB or more (ff_cold) | chain, simulated, five corners | more than 33.5 dBc within the 3 dB band | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| DC power | 141.8 mW at tt | chain, simulated | 137 mW | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| PAE, (P_out - P_in)/P_DC | 6.09 % at tt, 0 dBm in | chain, simulated | 8.25 % | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| quiescent current of the output stage, compensated, -40 to 125 C | 8.51 to 9.07 mA at tt and 2.5 V, 8.08 to 9.78 mA over 2.3 to 2.7 V and process too | iq_sweep, simulated | 18.2 to 22.2 mA (Table I has no entry) | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, section III.C, simulated |
| quiescent current of the output stage, uncompensated, -40 to 125 C | 6.38 to 7.03 mA at tt and 2.5 V, 4.47 to 9.58 mA over 2.3 to 2.7 V and process too (resistor-fed mirror) | iq_sweep, simulated | 4.73 to 44 mA | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, section III.C, simulated |

## Sources

Runs of the sign-off run in build/signoff read for the figures above:

- wesmul/spec/chain/ff_cold
- wesmul/spec/chain/ff_hot
- wesmul/spec/chain/ss_cold
- wesmul/spec/chain/ss_hot
- wesmul/spec/chain/tt
- wesmul/spec/chain/tt_fin_27000000000.0
- wesmul/spec/chain/tt_sample_4
- wesmul/spec/chain/tt_sample_8
- wesmul/spec/chain/tt_sample_9
- wesmul/spec/detector/ff_cold
- wesmul/spec/detector/ff_hot
- wesmul/spec/detector/ss_cold
- wesmul/spec/detector/ss_hot
- wesmul/spec/detector/tt
- wesmul/spec/iq/ff_cold_temp_125_vdd_2.7
- wesmul/spec/iq/ss_cold_temp_-40_vdd_2.3
- wesmul/spec/loop/ff_cold
- wesmul/spec/loop/tt
- wesmul/spec/model/ff_cold
- wesmul/spec/model/ss_hot
- wesmul/spec/model/tt
- wesmul/spec/model/tt_fin_27000000000.0
- wesmul/spec/model/tt_temp_80
- wesmul/spec/stab/ff_cold
- wesmul/spec/stab/ff_cold_lbase_scale_0.7
- wesmul/spec/stab/ff_cold_lbase_scale_1.4
- wesmul/spec/stab/ff_hot
- wesmul/spec/stab/ff_hot_lbase_scale_0.7
- wesmul/spec/stab/ff_hot_lbase_scale_1.4
- wesmul/spec/stab/ss_cold
- wesmul/spec/stab/ss_cold_lbase_scale_0.7
- wesmul/spec/stab/ss_cold_lbase_scale_1.4
- wesmul/spec/stab/ss_hot
- wesmul/spec/stab/ss_hot_lbase_scale_0.7
- wesmul/spec/stab/ss_hot_lbase_scale_1.4
- wesmul/spec/stab/tt
- wesmul/spec/stab/tt_lbase_scale_0.7
- wesmul/spec/stab/tt_lbase_scale_1.4
- wesmul/spec/startup/ss_cold

Every design file, bench and fault patch that the sign-off run read equals the one of this version (the drawn cells' GDS is rebuilt by `make layout` and not compared).

The quiescent-current sweep: every run under build/iq_sweep/spec/iq_sweep.

The model's tables, with the first 12 digits of each file's SHA-256:

- wesmul/tables/ff_cold.json (971fad8589fc)
- wesmul/tables/ff_hot.json (548430e9cf3b)
- wesmul/tables/ss_cold.json (1253d0a0e2ef)
- wesmul/tables/ss_hot.json (2951fbed608a)
- wesmul/tables/tt.json (84341a2a89c3)

The detector's calibration curve, read through wesmul.detector: wesmul/tables/detector.json (9c915435f03d).
