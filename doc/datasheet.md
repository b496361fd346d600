# WESMUL datasheet

This file and its plots are written by `make datasheet` (tools/datasheet.py) from the sign-off run in
build/signoff, the quiescent-current sweep in build/iq_sweep and the model (wesmul.model).
The runs are listed under Sources. Do not edit it by hand.

WESMUL multiplies a 25 GHz local oscillator by three for an E-band transceiver on IHP SG13G2. A 25 GHz
cascode driver feeds a passive tripler of anti-parallel npn13G2 collector-base diodes, and a two-stage 75 GHz
cascode amplifier restores the level into 50 ohm. Each amplifier stage is biased by a
temperature-compensated cell, in which a bias HBT (Q3) shares the stage's emitter return and an emitter
follower (Q4) supplies both base currents. Each cell takes a 100 uA reference that is flat in
temperature.

## Block diagram

```
           iref_drv            iref_amp1          iref_amp2          100 uA each
              |                    |                  |
         [bias_cell]          [bias_cell]        [bias_cell]
              | vb                 | vb1              | vb2
 rfin ---> [driver] ---> [tripler] -------------> [amp75] ---> rfout
 50 ohm     25 GHz     low-pass, diodes,          75 GHz       50 ohm
                       high-pass T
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

Every transistor figure simulates the extracted netlists of the drawn core (tripler_core and
bias_cell, capacitance only) with the schematics of driver, amp75, the tripler's networks and the top
level (source "extracted core, schematic driver and amp75"). The model row compares the model with the transistors. Min and max are
taken over every corner, supply, temperature and sample that the row names, typ is the tt value at
2.5 V and 27 C, and the worst run is the folder of the figure nearest its limit. The status is that of
the sign-off run, which ended SIGNOFF PASS.

| row | parameter | min | typ | max | limit | unit | status | source | worst run |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | output power at 3 fin (75 GHz) into 50 ohm, 0 dBm in, typical corner | 9.707 | 9.707 | 9.707 | at least 0 | dBm | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/tt |
| pout | output power at 3 fin (75 GHz) into 50 ohm, 0 dBm in | 3.653 | 9.707 | 12.02 | at least 0 | dBm | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/ss_hot |
| rej_f1 | output at 3 fin over output at fin (fundamental rejection) | 43.41 | 53.21 | 54.28 | at least 25 | dB | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/ff_cold |
| rej_f2 | output at 3 fin over output at 2 fin (second-harmonic rejection) | 33.36 | 42.88 | 50.08 | at least 25 | dB | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/ff_cold |
| rej_f1_mismatch | fundamental rejection in every fixed-seed mismatch sample, typical corner | 51.04 |  | 56.41 | at least 20 | dB | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/tt_sample_6 |
| rej_f2_mismatch | second-harmonic rejection in every fixed-seed mismatch sample, typical corner | 41.52 |  | 44.93 | at least 20 | dB | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/tt_sample_1 |
| pdc | DC power from the supply while driven, references included | 138.2 | 138.2 | 138.2 | at most 150 | mW | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/tt |
| pout_band | output power at 69 and 81 GHz (23 and 27 GHz in) | 9.366 |  | 9.675 | at least -4 | dBm | stretch, met | extracted core, schematic driver and amp75 | wesmul/spec/chain/tt_fin_23000000000.0 |
| iq_driver | 25 GHz driver quiescent current, untrimmed, off its 27 C, 2.5 V value | 0 | 0 | 8.734 | at most 20 | % | met | extracted core, schematic driver and amp75 | wesmul/spec/iq/ff_cold_temp_125_vdd_2.7 |
| iq_amp1 | 75 GHz amplifier first-stage quiescent current, untrimmed, off its 27 C, 2.5 V value | 0 | 0 | 8.8 | at most 20 | % | met | extracted core, schematic driver and amp75 | wesmul/spec/iq/ff_cold_temp_125_vdd_2.7 |
| iq_amp2 | 75 GHz amplifier second-stage quiescent current, untrimmed, off its 27 C, 2.5 V value | 0 | 0 | 9.169 | at most 20 | % | met | extracted core, schematic driver and amp75 | wesmul/spec/iq/ff_cold_temp_125_vdd_2.7 |
| headroom | supply minus the highest bias-cell input node (two base-emitter drops), 2.3 V, -40 C | 0.5995 |  | 0.62 | at least 0.3 | V | met | extracted core, schematic driver and amp75 | wesmul/spec/iq/ss_cold_temp_-40_vdd_2.3 |
| mu_driver | least Edwards-Sinsky mu of the 25 GHz driver, 1 to 150 GHz | 1.113 | 1.126 | 1.141 | at least 1.05 |  | met | extracted bias_cell, schematic driver and amp75 | wesmul/spec/stab/ss_hot |
| mu_amp75 | least Edwards-Sinsky mu of the two-stage 75 GHz amplifier, 1 to 150 GHz | 1.117 | 1.129 | 1.144 | at least 1.05 |  | met | extracted bias_cell, schematic driver and amp75 | wesmul/spec/stab/ss_hot |
| bias_loop | least phase margin of the three bias-cell feedback loops | 71.31 | 75.65 | 82.7 | at least 45 | deg | met | extracted core, schematic driver and amp75 | wesmul/spec/loop/ff_cold |
| startup | largest stage-current error at 2 us, after a 1 us supply ramp, against its final value | 0 |  | 0 | at most 5 | % | met | extracted core, schematic driver and amp75 | wesmul/spec/startup/ss_cold |
| model | model's output power against the transistor chain's at the same corner, absolute | 0.0073 | 0.1164 | 0.3998 | at most 1.5 | dB | met | model | wesmul/spec/model/ff_cold |
| interstage_amp75 | encirclements of +1 by the product of the reflections facing each other at amp75's interstage, 1 to 150 GHz | 0 | 0 | 0 | at most 0 |  | met | extracted bias_cell, schematic driver and amp75 | wesmul/spec/stab/tt |
| spur | output at 3 fin over the largest line at any other frequency of the window (every bin of fin/N up to 6 fin, DC and k fin left out) | 71.28 | 72.46 | 74.42 | at least 40 | dB | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/ss_hot |
| spur_mismatch | spur rejection in every fixed-seed mismatch sample, typical corner | 68.12 |  | 78.7 | at least 40 | dB | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/tt_sample_4 |
| vcb_peak | largest peak collector-base voltage of any amplifier hbt while driven | 2.19 | 2.703 | 3.234 | at most 3.8 | V | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/ff_cold |
| vcb_peak_mismatch | largest peak collector-base voltage in every fixed-seed mismatch sample, typical corner | 2.482 |  | 2.801 | at most 3.8 | V | met | extracted core, schematic driver and amp75 | wesmul/spec/chain/tt_sample_10 |
| model_band | model's output power against the bench's own chain at 23 and 27 GHz in, absolute | 0.0588 |  | 0.2749 | at most 1.5 | dB | met | model | wesmul/spec/model/tt_fin_23000000000.0 |
| model_temp | model's output power against the bench's own chain at 80 C, tables at 27 C | 0.0992 |  | 0.0992 | at most 1.5 | dB | met | model | wesmul/spec/model/tt_temp_80 |
| model_tables | output power from the committed tables against this run's fresh fit, absolute | 0 | 0 | 0 | at most 0.5 | dB | met | model | wesmul/spec/model/tt |
| model_pout | model's output power at 3 fin, 0 dBm in | 3.599 | 9.853 | 12.35 | at least 0 | dBm | met | model | wesmul/spec/model/ss_hot |

## DC power

The chain draws this from vcc while driven with 0 dBm, the three references included. The
specification bounds DC power at tt alone.

| corner | process | supply (V) | temperature (C) | supply current (mA) | DC power (mW) | quiescent driver, stage 1, stage 2 (mA) | driven (mA) |
|---|---|---|---|---|---|---|---|
| tt | tt | 2.5 | 27 | 55.3 | 138.2 | 17.3, 5.3, 8.7 | 23.1, 8.0, 16.2 |
| ss_cold | ss | 2.3 | -40 | 52.1 | 119.8 | 16.1, 4.9, 8.1 | 21.9, 7.3, 15.5 |
| ss_hot | ss | 2.3 | 125 | 43.3 | 99.5 | 17.1, 5.3, 8.5 | 20.0, 6.0, 10.1 |
| ff_cold | ff | 2.7 | -40 | 73.3 | 197.9 | 17.4, 5.4, 9.0 | 26.1, 11.3, 26.9 |
| ff_hot | ff | 2.7 | 125 | 58.3 | 157.5 | 18.9, 5.8, 9.8 | 24.9, 8.6, 16.0 |

## Device stress

Each HBT's peaks while driven, the largest over the five corners (the corner in parentheses), against
the SG13G2 Process Specification, section 3.1: BVCEO 1.4 V, BVCBO 3.8 V and BVEBO 1.0 V
minimum, and 3.5 mA per emitter. Bold figures exceed their bound. BVCEO holds with the base open,
so a device above it is acceptable only with a low base impedance, which the last column gives. Each
tripler diode is a collector-base junction with its base tied to its emitter, and its reverse drop,
the forward drop of its twin, falls on that junction. The bias cells' figures are the chain's driven peaks too. Every bias-cell HBT sits above BVCEO at 2.7 V. Each base but Q3's is held by a feedback loop or a follower, and Q3's collector-base voltage stays under 0.9 V, while the quiescent-current rows, which would show an avalanche-driven bias, hold at ff, 2.7 V and 125 C.

| HBT | emitters | peak Vce (V) | peak Vcb (V) | reverse Veb (V) | peak current per emitter (mA) | base driven from | run |
|---|---|---|---|---|---|---|---|
| driver Q1 | 32 | **1.64** (ff_hot) | 0.92 (ff_hot) | | 1.76 (ff_cold) | 500 ohm choke to the bias follower, and the 50 ohm input match | chain, driven |
| driver Q2 | 40 | **3.97** (ff_cold) | 3.23 (ff_cold) | | 1.83 (ff_cold) | divider of 259 and 607 ohm with 2 pF to ground, low at fin and 3 fin | chain, driven |
| amp75 stage 1 Q1 | 10 | 1.35 (ff_hot) | 0.67 (ff_hot) | | 3.42 (ff_cold) | 1 kohm choke to the bias follower, and the input match | chain, driven |
| amp75 stage 1 Q2 | 10 | **2.50** (ff_cold) | 1.67 (ff_cold) | | **3.72** (ff_cold) | divider of 1.9 and 4.4 kohm with 1 pF to ground | chain, driven |
| amp75 stage 2 Q1 | 16 | **1.54** (ff_hot) | 0.97 (ff_hot) | | **4.99** (ff_cold) | 1 kohm choke to the bias follower, and the interstage | chain, driven |
| amp75 stage 2 Q2 | 16 | **3.89** (ff_cold) | 3.23 (ff_cold) | | **4.97** (ff_cold) | divider of 775 ohm and 2.3 kohm with 1 pF to ground | chain, driven |
| tripler diode 1 | 8 | 1.20 (ss_cold) | 1.20 (ss_cold) | 0 | **4.38** (ff_cold) | its own emitter | chain, driven |
| tripler diode 2 | 8 | 1.19 (ff_cold) | 1.19 (ff_cold) | 0 | **4.17** (ff_cold) | its own emitter | chain, driven |
| bias cell Q3 | 1 | **1.77** (ss_cold, amp75 stage 2) | 0.86 (ss_cold, amp75 stage 2) | | 0.55 (ff_cold, driver) | its base resistor to vb (16 kohm driver and stage 2, 10 kohm stage 1) | chain, driven |
| bias cell Q4 | 2 | **2.01** (ff_hot, driver) | 1.28 (ff_hot, driver) | | 0.44 (ff_cold, driver) | node x, the pmos mirror output with 2.4 pF to ve | chain, driven |
| bias cell Qf | 1 | **2.02** (ff_hot, driver) | 1.37 (ff_hot, driver) | | 0.05 (ff_cold, driver) | node iref, the 100 uA reference held by the Qa and Qf loop | chain, driven |
| bias cell Qa | 1 | **1.70** (ss_cold, driver) | 0.84 (ss_cold, driver) | | 0.10 (ff_hot, driver) | Qf's emitter at about 45 uA (about 0.6 kohm), with 19 kohm to ground | chain, driven |
| bias cell Qb | 5 | **1.55** (ff_hot, driver) | 0.87 (ff_hot, driver) | | not probed (unnamed extracted instances) | Qf's emitter, as Qa | chain, driven |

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

## Typical characteristics

### Output spectrum

![Output spectrum at tt, 0 dBm at 25 GHz in, every bin of fin/N over the last whole periods (chain, wesmul/spec/chain/tt, extracted core).](spectrum_tt.png)

*Output spectrum at tt, 0 dBm at 25 GHz in, every bin of fin/N over the last whole periods (chain, wesmul/spec/chain/tt, extracted core).*

### Output power

![Output power at 0 dBm in, against temperature at the five corners and against frequency at tt (chain, extracted core); the dashed line is the specification's 0 dBm.](pout_transistors.png)

*Output power at 0 dBm in, against temperature at the five corners and against frequency at tt (chain, extracted core); the dashed line is the specification's 0 dBm.*

### Quiescent current

![Quiescent current of each stage against temperature, compensated cell and resistor-fed mirror. Lines are at tt and 2.5 V, and bands cover tt, ss and ff at 2.3 to 2.7 V (iq_sweep, every run of the sweep, extracted bias_cell).](iq_sweep.png)

*Quiescent current of each stage against temperature, compensated cell and resistor-fed mirror. Lines are at tt and 2.5 V, and bands cover tt, ss and ff at 2.3 to 2.7 V (iq_sweep, every run of the sweep, extracted bias_cell).*

### Stability

![Edwards-Sinsky mu of the driver and of amp75 at the five corners, 1 to 150 GHz (stab, schematic amplifiers biased by the extracted bias_cell); the dashed line is 1.05.](mu.png)

*Edwards-Sinsky mu of the driver and of amp75 at the five corners, 1 to 150 GHz (stab, schematic amplifiers biased by the extracted bias_cell); the dashed line is 1.05.*

### Bias loops

![Return ratio of the three bias loops at tt, Tian probe at each Q3 base (loop, wesmul/spec/loop/tt, extracted bias_cell).](bias_loop.png)

*Return ratio of the three bias loops at tt, Tian probe at each Q3 base (loop, wesmul/spec/loop/tt, extracted bias_cell).*

### Start-up

![Stage currents after a 1 us supply ramp at ss_cold; the row reads them at 2 us (startup, wesmul/spec/startup/ss_cold, extracted bias_cell).](startup.png)

*Stage currents after a 1 us supply ramp at ss_cold; the row reads them at 2 us (startup, wesmul/spec/startup/ss_cold, extracted bias_cell).*

## Drawn core

![tripler_core](tripler_core.png)

*tripler_core, the anti-parallel diode pair with its symmetric series connections (drawn by
layout/tripler_core.py, pictured by `make layout`).*

![bias_cell](bias_cell.png)

*bias_cell, one compensated bias cell (drawn by layout/bias_cell.py, pictured by `make layout`).*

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
| tt | 9.54 | -163.4 | -163.4 | -163.4 |
| ss | 9.54 | -161.5 | -161.5 | -161.5 |
| ff | 9.54 | -164.0 | -164.0 | -164.0 |

## Comparison with the reference design

The reference design is that of "An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range". Its figures are measured on silicon unless
marked, and WESMUL's are simulated.

| figure | WESMUL | source | reference design | source |
|---|---|---|---|---|
| output power | 9.7 dBm at 75 GHz, tt (3.7 dBm at ss_hot) | chain, simulated, extracted core | 10.9 dBm at 77 GHz | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| output band | 9.4 dBm or more at 69 and 81 GHz, tt (nothing simulated beyond) | chain, simulated | 60 to 90 GHz | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| rejection of fin and 2 fin | 33.4 dB or more (ff_cold) | chain, simulated, five corners | more than 33.5 dBc within the 3 dB band | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| DC power | 138.2 mW at tt | chain, simulated | 137 mW | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| PAE, (P_out - P_in)/P_DC | 6.04 % at tt, 0 dBm in | chain, simulated | 8.25 % | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, Table I, measured |
| quiescent current of the output stage, compensated, -40 to 125 C | 8.51 to 9.07 mA at tt and 2.5 V, 8.08 to 9.78 mA over 2.3 to 2.7 V and process too | iq_sweep, simulated | 18.2 to 22.2 mA (Table I has no entry) | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, section III.C, simulated |
| quiescent current of the output stage, uncompensated, -40 to 125 C | 6.38 to 7.03 mA at tt and 2.5 V, 4.47 to 9.58 mA over 2.3 to 2.7 V and process too (resistor-fed mirror) | iq_sweep, simulated | 4.73 to 44 mA | An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain With Wide Temperature Operating Range, section III.C, simulated |

## Sources

Runs of the sign-off run in build/signoff read for the figures above:

- wesmul/spec/chain/ff_cold
- wesmul/spec/chain/ff_hot
- wesmul/spec/chain/ss_cold
- wesmul/spec/chain/ss_hot
- wesmul/spec/chain/tt
- wesmul/spec/chain/tt_fin_23000000000.0
- wesmul/spec/chain/tt_sample_1
- wesmul/spec/chain/tt_sample_10
- wesmul/spec/chain/tt_sample_4
- wesmul/spec/chain/tt_sample_6
- wesmul/spec/iq/ff_cold_temp_125_vdd_2.7
- wesmul/spec/iq/ss_cold_temp_-40_vdd_2.3
- wesmul/spec/loop/ff_cold
- wesmul/spec/loop/tt
- wesmul/spec/model/ff_cold
- wesmul/spec/model/ss_hot
- wesmul/spec/model/tt
- wesmul/spec/model/tt_fin_23000000000.0
- wesmul/spec/model/tt_temp_80
- wesmul/spec/stab/ff_cold
- wesmul/spec/stab/ff_hot
- wesmul/spec/stab/ss_cold
- wesmul/spec/stab/ss_hot
- wesmul/spec/stab/tt
- wesmul/spec/startup/ss_cold

Every design file, bench and fault patch that the sign-off run read equals the one of this version (the drawn cells' GDS is rebuilt by `make layout` and not compared).

The quiescent-current sweep: every run under build/iq_sweep/spec/iq_sweep.

The model's tables, with the first 12 digits of each file's SHA-256:

- wesmul/tables/ff_cold.json (4d7c656db65a)
- wesmul/tables/ff_hot.json (2064a249b19b)
- wesmul/tables/ss_cold.json (a090d30b35f5)
- wesmul/tables/ss_hot.json (39cacf5a9346)
- wesmul/tables/tt.json (18842d15c976)
