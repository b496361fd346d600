# WESMUL

WESMUL is the x3 local-oscillator multiplier of an E-band point-to-point transceiver on IHP SG13G2.
It takes 0 dBm at 25 GHz from 50 ohm and delivers 75 GHz into 50 ohm from -40 to 125 C and from
2.3 to 2.7 V. A 25 GHz cascode driver feeds a passive tripler of anti-parallel diode-connected
npn13G2, and a two-stage 75 GHz cascode amplifier restores the level. Every amplifier stage is biased
by a temperature-compensated cell: a bias HBT (Q3) whose emitter is tied to the stage's at the grounded
end of its emitter inductor, and an emitter follower (Q4) that supplies both base currents, as in
section III.C of "An E-Band SiGe High Efficiency, High Harmonic Suppression Amplifier Multiplier Chain
With Wide Temperature Operating Range" (IEEE Transactions on Circuits and Systems I, 2022). Each cell
takes a flat 100 uA reference.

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

All figures below are from the schematic (no block is drawn yet), made by `signoff run
signoff/wesmul.toml` (the CI run) at the corners the locked limits name. The tt column is the typical
corner (27 C, 2.5 V); the worst column is the worst corner or sample of the row.

| row | limit | tt | worst | status | bench |
|---|---|---|---|---|---|
| function_tt: output at 75 GHz, tt | at least 0 dBm | 10.7 dBm | | met | chain |
| pout: output at 75 GHz, every corner | at least 0 dBm | 10.7 dBm | 4.4 dBm (ss_hot) | met | chain |
| rej_f1: 3 fin over fin | at least 25 dB | 54.5 dB | 40.1 dB (ff_cold) | met | chain |
| rej_f2: 3 fin over 2 fin | at least 25 dB | 41.1 dB | 35.0 dB (ff_hot) | met | chain |
| rej_f1_mismatch: 10 seeds at tt | at least 20 dB | | 49.8 dB (sample 9) | met | chain |
| rej_f2_mismatch: 10 seeds at tt | at least 20 dB | | 38.4 dB (sample 5) | met | chain |
| pdc: driven, references included, tt | at most 150 mW | 142.3 mW | | met | chain |
| pout_band (stretch): 69 and 81 GHz, tt | at least -4 dBm | 10.4 and 10.6 dBm | | met | chain |
| iq_driver: drift over -40 to 125 C, 2.3 to 2.7 V | at most 20 % | 6.2 % | 7.6 % (ff, 125 C, 2.7 V) | met | iq |
| iq_amp1: drift | at most 20 % | 6.2 % | 7.1 % (ff, 125 C, 2.7 V) | met | iq |
| iq_amp2: drift | at most 20 % | 6.1 % | 7.4 % (ff, 125 C, 2.7 V) | met | iq |
| headroom: supply minus iref node, 2.3 V, -40 C | at least 0.3 V | 0.61 V | 0.60 V (ss) | met | iq |
| mu_driver: least mu, 1 to 150 GHz | at least 1.05 | 1.127 | 1.114 (ss_hot) | met | stab |
| mu_amp75: least mu, 1 to 150 GHz | at least 1.05 | 1.128 | 1.116 (ss_hot) | met | stab |
| bias_loop: least phase margin of the bias loops | at least 45 deg | 76.9 deg | 73.6 deg (ff_cold) | met | loop |
| startup: stage-current error at 2 us after a 1 us ramp, ss_cold | at most 5 % | | below 0.001 % | met | startup |
| model: model against transistors | at most 1.5 dB | | | pending, no model yet | none yet |
| interstage_amp75 (project row): encirclements of +1 at amp75's interstage | 0 | 0 | 0 | met | stab |

Open rows and parts not built yet are listed, with their reasons, in signoff/pending, which CI
prints. The quiescent, driven and Q2 base currents and the peak Vce and Vcb of every HBT are printed by
bench/chain.sp at each corner (build/signoff/wesmul/spec/chain/CORNER/run.log). The chain at each
corner, from the same run:

| corner | pout | rej_f1 | rej_f2 | DC power | peak Vce of amp75 stage-2 Q2 | its mean base current |
|---|---|---|---|---|---|---|
| tt | 10.7 dBm | 54.5 dB | 41.1 dB | 142 mW | 3.0 V | 34 uA |
| ss_cold | 9.8 dBm | 51.1 dB | 45.7 dB | 121 mW | 2.7 V | 30 uA |
| ss_hot | 4.4 dBm | 51.5 dB | 43.9 dB | 98 mW | 2.0 V | 51 uA |
| ff_cold | 12.0 dBm | 40.1 dB | 35.4 dB | 226 mW | 4.9 V | -123 uA |
| ff_hot | 10.3 dBm | 51.8 dB | 35.0 dB | 161 mW | 3.2 V | 20 uA |

At ff_cold the chain is overdriven. Stage 2's cascode device swings to 4.9 V Vce and 4.3 V Vcb, and
its base current reverses through avalanche, which moves its base by about 60 mV (estimated from the
divider's 525 ohm) against the 30 mV the plan allows. This stays open in signoff/pending.

## Using it

The project needs these tools on the machine: ngspice with the IHP SG13G2 kit under $PDK_ROOT, the
sign-off command `signoff`, GNU make and Python 3 with numpy, scipy, scikit-rf and pytest
(requirements.txt). `signoff` is the project's sign-off: its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

| command | what it does |
|---|---|
| `make bench CORNER=ss TEMP=-40 VCC=2.3` | the whole chain at one corner (tt, ss or ff, default tt, at the corner's own temperature and supply unless given): output power at 75 GHz, both rejections, each stage's quiescent and driven current |
| `make iq-sweep` | each stage's quiescent current from -40 to 125 C with the compensated cell and with the usual resistor-fed mirror (design/bias_mirror.sp), side by side |
| `make stability` | S-parameters of the driver and of amp75 from 1 to 150 GHz, and mu from scikit-rf's S-matrix |
| `make char` | fT, fmax, gm, maximum gain at 75 GHz and power per mA against current density of one npn13G2 emitter at tt and ss_hot, written to doc/char_tt.csv and doc/char_ss_hot.csv |
| `make test` | pytest on the measurement code, then `signoff run` on each configuration in signoff/ |

`make layout`, `make extract`, `python -m wesmul.model` and `make datasheet` come with the drawn
cells and the model, and are not there yet.

One chain run (bench/chain.sp at tt, 8.3 ns of transient) takes 32 CPU-seconds against a budget of
2 CPU-minutes. The whole of `signoff run signoff/wesmul.toml` took 1 minute 25 seconds of wall time
and 10 CPU-minutes on 8 cores, and `.ci/run` on a clean clone about 2.5 minutes.

## Layout of the project

| folder | contents |
|---|---|
| design/ | one block a file: ind_q (lumped inductor, Q of 20 at 25 GHz and 12 at 75 GHz), bias_cell, bias_mirror, driver, tripler_core, tripler, amp75, wesmul (top level, with each stage's bias parameters) |
| bench/ | plain ngspice decks: chain, iq, stab, loop, startup, iq_sweep, char, and ref100u (the bench model of the 100 uA reference) |
| wesmul/ | harmonics.py (power at k fin and the rejections from the chain's waveform), stability.py (mu, K and the interstage loop from Touchstone files) |
| tests/ | pytest tests, with synthetic inputs in tests/cases/ (written by tests/cases/make_cases.py) and the planted faults in tests/faults/ |
| signoff/ | wesmul.toml (kind models), the locked limits and the pending list |
| doc/ | design_review.rst, failures.md and the characterisation tables |
