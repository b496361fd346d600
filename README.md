# WESMUL

WESMUL is the x3 local-oscillator multiplier of an E-band point-to-point transceiver on IHP SG13G2.
It takes 0 dBm at 25 GHz from 50 ohm and delivers 75 GHz into 50 ohm from -40 to 125 C and from 2.3
to 2.7 V. A 25 GHz cascode driver feeds a passive tripler of anti-parallel diode-connected npn13G2,
and a two-stage 75 GHz cascode amplifier restores the level. Every amplifier stage is biased by a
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
 rfin ---> [driver] ---> [tripler] -------------> [amp75] ---> rfout
 50 ohm     25 GHz     low-pass, diodes,          75 GHz       50 ohm
                       high-pass T
```

## Results

Every figure below comes from `signoff run` on the configurations in signoff/, in the run of
`.ci/run` on a clean clone of this version, at the corners that the locked limits name. Every bench
simulates the extracted netlists of the drawn core (tripler_core and bias_cell, capacitance only)
and the schematics of the driver, amp75, the tripler's networks and the top level. The tt column is
the typical corner (27 C, 2.5 V), and the worst column is the worst corner or sample of the row.

| row | limit | tt | worst | status | bench |
|---|---|---|---|---|---|
| function_tt: output at 75 GHz, tt | at least 0 dBm | 9.9 dBm | | met | chain |
| pout: output at 75 GHz, every corner | at least 0 dBm | 9.9 dBm | 3.9 dBm (ss_hot) | met | chain |
| rej_f1: 3 fin over fin | at least 25 dB | 50.5 dB | 43.9 dB (ff_cold) | met | chain |
| rej_f2: 3 fin over 2 fin | at least 25 dB | 42.7 dB | 34.2 dB (ff_cold) | met | chain |
| rej_f1_mismatch: 10 seeds at tt | at least 20 dB | | 48.3 dB (sample 6) | met | chain |
| rej_f2_mismatch: 10 seeds at tt | at least 20 dB | | 40.7 dB (sample 3) | met | chain |
| pdc: driven, references included, tt | at most 150 mW | 137.4 mW | | met | chain |
| pout_band (stretch): 69 and 81 GHz, tt | at least -4 dBm | 9.7 and 9.7 dBm | | met | chain |
| iq_driver: drift over -40 to 125 C, 2.3 to 2.7 V | at most 20 % | 6.9 % | 8.7 % (ff, 125 C, 2.7 V) | met | iq |
| iq_amp1: drift | at most 20 % | 7.3 % | 8.8 % (ff, 125 C, 2.7 V) | met | iq |
| iq_amp2: drift | at most 20 % | 7.0 % | 9.2 % (ff, 125 C, 2.7 V) | met | iq |
| headroom: supply minus iref node, 2.3 V, -40 C | at least 0.3 V | 0.61 V | 0.60 V (ss) | met | iq |
| mu_driver: least mu, 1 to 150 GHz | at least 1.05 | 1.127 | 1.114 (ss_hot) | met | stab |
| mu_amp75: least mu, 1 to 150 GHz | at least 1.05 | 1.129 | 1.117 (ss_hot) | met | stab |
| bias_loop: least phase margin of the bias loops | at least 45 deg | 75.7 deg | 71.3 deg (ff_cold) | met | loop |
| startup: stage-current error at 2 us after a 1 us ramp, ss_cold | at most 5 % | | below 0.001 % | met | startup |
| model: model against transistors | at most 1.5 dB | | | pending, no model yet | none yet |
| interstage_amp75 (project row): encirclements of +1 at amp75's interstage | 0 | 0 | 0 | met | stab |
| spur (project row): 3 fin over the largest other line, every corner | at least 40 dB | 81.3 dB | 58.9 dB (ff_cold) | met | chain |
| spur_mismatch (project row): 10 seeds at tt | at least 40 dB | | 57.9 dB (sample 1) | met | chain |
| vcb_peak (project row): largest peak Vcb of the amplifier HBTs | at most 3.8 V | 2.94 V | 3.41 V (ff_cold, driver Q2) | met | chain |
| vcb_peak_mismatch (project row): 10 seeds at tt | at most 3.8 V | | 3.07 V (sample 10) | met | chain |

The drawn cells' own configurations hold their locked rows on the extracted cells: rej_f2 of the
chain at 42.7 dB (tt), 45.3 dB (ss_hot) and 34.3 dB (ff_cold) in signoff/tripler_core.toml, and the
bias loops at 75.7 deg (tt), 77.0 deg (ss_cold) and 73.5 deg (ff_hot) in signoff/bias_cell.toml.
Both end in SIGNOFF PASS. signoff's tables of the models configuration label every row "on the
schematic", although its notes name driver and amp75 as the only blocks simulated without a layout.

Open rows and parts not built yet are listed, with their reasons, in signoff/pending, which CI
prints. bench/chain.sp prints, at each corner, each stage's quiescent and driven current, the Q2
base currents, the peak Vce and Vcb of every amplifier HBT, each tripler diode's peak reverse
emitter-base voltage and every device's peak current per emitter
(build/signoff/wesmul/spec/chain/CORNER/run.log). The chain at each corner, from the same run:

| corner | pout | rej_f1 | rej_f2 | spur | DC power | largest peak Vcb | stage 2 current, quiescent and driven |
|---|---|---|---|---|---|---|---|
| tt | 9.9 dBm | 50.5 dB | 42.7 dB | 81.3 dB | 137 mW | 2.94 V | 8.8 and 16.9 mA |
| ss_cold | 9.4 dBm | 48.8 dB | 43.5 dB | 79.2 dB | 118 mW | 2.70 V | 8.1 and 15.9 mA |
| ss_hot | 3.9 dBm | 53.6 dB | 45.3 dB | 78.7 dB | 98 mW | 2.40 V | 8.6 and 10.3 mA |
| ff_cold | 12.1 dBm | 43.9 dB | 34.2 dB | 58.9 dB | 197 mW | 3.41 V | 9.1 and 27.9 mA |
| ff_hot | 9.5 dBm | 46.9 dB | 36.9 dB | 78.2 dB | 156 mW | 3.18 V | 9.8 and 16.7 mA |

At ff_cold the chain is driven hard: stage 2's mean current rises from about 9 mA to 27.9 mA, and
the chain draws 197 mW (the DC power row binds tt alone). No HBT exceeds 3.8 V of peak Vcb (BVCBO
minimum, SG13G2 Process Specification, section 3.1). Two stresses stay open in signoff/pending. Each
tripler diode's reverse emitter-base voltage is its twin's forward drop, up to 1.09 V at the cold
corners against BVEBO of 1.0 V minimum. The peak current per emitter exceeds 3.5 mA in amp75's stage
2 at ff_cold (5.1 mA, 1.7 mA mean) and in the tripler diodes at tt and the fast corners (4.0 to 4.9
mA, junction charge included).

Every line of the output spectrum lies at a multiple of fin at every corner of that run. The
largest after 3 fin is a harmonic above the band: 6 fin (150 GHz) 12.3 dB under the output at
ff_cold, 4 fin (100 GHz) 18.4 dB under at ff_hot, and 6 fin 16.6 to 20.0 dB under at the other
corners. No row bounds these lines. The 3 fin amplitude of the first and last four periods of each
window agrees within 0.01 %.

The driven window of chain.sp starts at 22 ns, after four thermal time constants of the HBTs (5.2 ns
each), and holds 32 periods. The same deck started at 27 ns moved pout and both rejections by 0.08
dB or less at tt, ss_hot and ff_cold (chain at 25 GHz, drawn core extracted). Doubling the largest
time step instead moved rej_f1 and rej_f2 by over 1 dB at tt, so the step stays at a sixtieth of a
period throughout.

The crossings of the ranges (fast and hot at 2.3 V, slow HBTs with fast passives and the reverse at
both ends of temperature, and ss_cold) were run once with `make crossings`. Every row that they
judge holds there, and doc/crossings.md gives each figure with its corner. DC power, which the
specification bounds at tt alone, reaches 203 mW with fast HBTs and slow passives at -40 C.

## Drawn core

The drawn core is the tripler's diode pair and the bias cell, each drawn by a short gdstk script in
layout/ from the kit's PCells, read at run time. `make layout` writes build/gds/CELL.gds, which is
never committed, and the two pictures below (generated by tools/layout_png.py). Both cells pass the
kit's DRC and LVS in `signoff run signoff/CELL.toml`, whose extracted netlists then run every bench.

| cell | size | area | DRC | LVS | wiring capacitance | its own row, extracted |
|---|---|---|---|---|---|---|
| tripler_core | 52.3 x 12.2 um | 638 um² | clean | match | 20.8 fF | rej_f2 34.3 dB worst (ff_cold) |
| bias_cell | 114.4 x 41.6 um | 4757 um² | clean | match | 142.9 fF | bias_loop 73.5 deg worst (ff_hot) |

![tripler_core](doc/tripler_core.png)

tripler_core holds eight npn13G2 of two emitters in one row, in the order 1 2 2 1 1 2 2 1, so both
diodes share their centroid under the x pin, inside a ring of substrate taps. Each diode reaches x
through a balanced Metal3 tree above the row and gnd through one below, 24.73 um and 25.33 um from
every instance. Extraction gives capacitance only, so the script prints these lengths,
tests/test_tripler_layout.py holds the two diodes within 0.5 um of each other, and tripler.sp
carries the trees' inductance as two ind_q of 10 pH. The layout fault of signoff/tripler_core.toml
draws one diode's connections 0.60 um longer, and that test catches it.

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

## Using it

The project needs these tools on the machine: ngspice with the IHP SG13G2 kit under $PDK_ROOT, the
sign-off command `signoff`, GNU make and Python 3 with numpy, scipy, scikit-rf, pytest, gdstk and
klayout (requirements.txt). `signoff` is the project's sign-off: its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

| command | what it does |
|---|---|
| `make bench CORNER=ss TEMP=-40 VCC=2.3` | the whole chain at one corner (tt, ss or ff, default tt, at the corner's own temperature and supply unless given): output power at 75 GHz, both rejections, the spur rejection, each stage's quiescent and driven current |
| `make iq-sweep` | each stage's quiescent current from -40 to 125 C with the compensated cell and with the usual resistor-fed mirror (design/bias_mirror.sp), side by side |
| `make stability` | S-parameters of the driver and of amp75 from 1 to 150 GHz, and mu from scikit-rf's S-matrix |
| `make char` | fT, fmax, gm, maximum gain at 75 GHz and power per mA against current density of one npn13G2 emitter at tt and ss_hot, written to doc/char_tt.csv and doc/char_ss_hot.csv |
| `make layout` | both drawn cells into build/gds, and their pictures in doc/ |
| `make extract` | the capacitance-only netlists of both cells into build/extracted, and the kit's DRC on each |
| `make crossings` | chain, iq, stab, loop and startup once at the crossing corners (crossings/crossings.toml), written to doc/crossings.md; outside CI |
| `make test` | pytest on the measurement code and the layout, then the layout and `signoff run` on each configuration in signoff/ |

`python -m wesmul.model` and `make datasheet` come with the model, and are not there yet.

One chain run (bench/chain.sp at tt, 23.3 ns of transient) takes 122 to 135 CPU-seconds against a
budget of 2 CPU-minutes (ngspice alone on the run folder of `signoff sim`, three runs). That is over
the budget by up to an eighth, and it stays on signoff/pending. `.ci/run` on a clean clone took 10
minutes 44 seconds of wall time and 50 CPU-minutes on 8 cores.

## Layout of the project

| folder | contents |
|---|---|
| design/ | one block a file: ind_q (lumped inductor, Q of 20 at 25 GHz and 12 at 75 GHz), bias_cell, bias_mirror, driver, tripler_core, tripler, amp75, wesmul (top level, with each stage's Q3 resistors) |
| layout/ | kit.py (the kit's PCells and layers for gdstk), tripler_core.py and bias_cell.py |
| bench/ | plain ngspice decks: chain, iq, stab, loop, startup, iq_sweep, char, and ref100u (the bench model of the 100 uA reference) |
| wesmul/ | harmonics.py (power at k fin, the rejections and the largest spur from the chain's waveform), stability.py (mu, K and the interstage loop from Touchstone files) |
| tests/ | pytest tests, with synthetic inputs in tests/cases/ (written by tests/cases/make_cases.py) and the planted faults in tests/faults/ |
| signoff/ | wesmul.toml (kind models), tripler_core.toml and bias_cell.toml (kind analog), the locked limits and the pending list |
| crossings/ | the crossing corners, outside signoff/ so that CI does not run them |
| tools/ | table scripts for make iq-sweep, make char and make crossings, and the layout picture |
| doc/ | design_review.rst, failures.md, crossings.md, the characterisation tables and the layout pictures |
