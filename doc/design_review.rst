Design review
=============

The plan of WESMUL was reviewed by reading and hand calculation before any circuit was drawn, and a
second reading of the plan raised two more cases. Findings 13 to 18 come from a review of the first
cut's waveforms and of the plan for the drawn core, and 19 and 20 from the review of the plan for the
model and the bias comparison. Findings 21 to 29 come from the review of the signed-off design and
of the plan for the drawn amplifier cores, 30 to 32 from the review of the plan for the 25 GHz
power-detect path, and 33 from the built path. Figures quoted for findings 1 to 12 are from the
schematic, those for 13 to 20 from the chain with the extracted tripler_core and bias_cell, and those
for 21 to 33 from benches with all five drawn cells extracted, from the bench that each row names
(for 19, ``make iq-sweep``). Each finding below gives the failing case, its
severity, the change made and the test or run of this project that covers it. Where a covering run
is still open, signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bias cell that feeds 100 uA into a one-emitter Q3 sets every RF device to 0.1 mA per
       emitter, where fT at ss_hot is about 65 GHz (bench/char.sp). amp75 then loses 5 to 10 dB
       against tt and the output falls below 0 dBm.
     - blocks pout
     - A x5 current multiplier inside the cell (npn input mirror, so iref still sits two Vbe up,
       then a 1:1 sg13_hv_pmos mirror) runs Q3 and every Q1 at 0.5 mA per emitter, where fT is
       169 GHz at ss_hot.
     - ``make char`` at tt and ss_hot (doc/char_tt.csv, doc/char_ss_hot.csv); the pout row at
       ss_hot
   * - 2
     - At 0.1 mA per emitter, stage 2 of amp75 carries about 250 fF of output capacitance, and the
       Q of 12 of its inductor passes only a third of the collector power.
     - serious risk to pout
     - The density of finding 1 cuts the capacitance about five times. char.sp tabulates the power
       per mA that reaches a Q of 12 tank, which sized the stages.
     - ``make char`` (pout_per_ma_mw); the pout rows
   * - 3
     - With Q3's emitter above Q1's emitter inductor, Q3 sees and rectifies tens of mV of RF, and
       the cell then starves or runs away the driven stage.
     - serious risk to pout and pdc
     - Q3's emitter is tied to Q1's at the grounded end of the emitter inductor (ve), and Q1's
       base is fed from vb through its own choke resistor.
     - chain.sp prints each stage's quiescent and driven current
   * - 4
     - The Q3-Q4 loop has a large gain and two close poles, and mu at the RF ports cannot show an
       unstable bias loop.
     - serious risk to every bench
     - A cap_cmim from x to ve sets a dominant pole, the reference model has 50 fF of output
       capacitance, and loop.sp opens each loop at Q3's base with a Tian probe.
     - bias_loop row (loop.sp)
   * - 5
     - Matching made of L and C alone leaves S21 near zero at 1 GHz, where mu falls to
       1/abs(S22), about 1.00 behind a DC block and a collector choke.
     - blocks mu rows
     - Each amplifier has its own DC block at each port and a resistive path at low frequency,
       and the sweep starts at 1 GHz.
     - mu_driver and mu_amp75 rows (stab.sp)
   * - 6
     - A source of ``PULSE(0 A ...)`` gives 6 dB less than the planned available power.
     - blocks function_tt
     - The source swings from -A to A, and chain.sp prints the available power at fin.
     - pin_avail_dbm in chain.sp
   * - 7
     - Q2's avalanche current reverses its base current at ff_hot, and beta is near 320 at
       ss_hot, so a weak divider moves Q2's base by tenths of a volt.
     - serious risk at ff_hot and ss_hot
     - Q2's base divider runs at about 1 mA and is decoupled by cap_cmim through a small resistor.
       At 25 GHz every Q2 base stays within 17 mV from no drive to full drive at every corner, once
       the division of finding 13 was mended (stage 2 at ff_cold moves 1.7 mV). At 23 and 27 GHz the
       driver's Q2 base moves up to 59 mV at ff_hot, and that case stays open.
     - chain.sp prints Q2's base currents and each HBT's peak Vce and Vcb; the band edges are
       open in signoff/pending
   * - 8
     - At ss_cold, HBT self-heating can stall ngspice at zero current during start-up.
     - serious risk to startup
     - startup.sp runs with gear, reltol 1e-4, a 1 ns step bound and a 10 ns flat lead-in, with
       self-heating kept. It ran at ss_cold without a stall.
     - startup row at ss_cold
   * - 9
     - A stage biased through a cell that follows the rectified RF, or a driver overdriven to
       hold ss_hot, raises the driven supply current to about 60 mA (150 mW).
     - serious risk to pdc
     - Findings 1 and 3 remove the overdrive and the runaway, and each stage has a driven-current
       budget.
     - pdc row; driven currents in chain.sp
   * - 10
     - About 120 chain runs of CI at over a CPU-minute each exceed the 30 minute aim of CI.
     - serious risk to the CI aim
     - Amplifier devices use ``m``, separate instances stay in the tripler and the bias cells, the
       stretch row runs at tt only, and one chain run is timed against 2 CPU-minutes.
     - CPU times in the README
   * - 11
     - A source with edges of 0.2/fin carries its own third harmonic, about -15 dBm available at
       75 GHz, which can add to the tripler's output and lift pout and both rejections.
     - serious risk to pout and the rejections
     - The source has edges of 1/(3 fin) and 50 % duty, whose third harmonic is zero, and
       A = 0.601 V for 0 dBm available at fin.
     - chain.sp source; pin_avail_dbm
   * - 12
     - mu at amp75's outer ports cannot see an oscillation at its interstage when both cascodes
       isolate well, because S12 is then near zero.
     - serious risk to mu_amp75
     - stab.sp also cuts amp75 at the interstage with 50 ohm on its outer ports, and the loop of
       the two facing reflection coefficients must not encircle +1.
     - interstage_amp75 row (stab.sp, wesmul.stability)
   * - 13
     - amp75 divides by two at ff_cold, at fin = 25 and 27 GHz. The output carries lines near
       1.5 fin and 4.5 fin, the second 13.5 dB under the 75 GHz output at 25 GHz and 10.7 dB at
       27 GHz, and the interstage carries 37.5 GHz at about its 75 GHz level. The harmonic
       measurement projected on fin, 2 fin and 3 fin over an even number of periods, to which every
       half-integer line is orthogonal, and mu is small-signal, so no row saw it.
     - blocks the function at ff_cold
     - wesmul.harmonics reports spur_db over every bin of fin/N up to 6 fin, leaving out DC and the
       multiples of fin, with pytest cases at 1.5 fin and 4.5 fin in both orders. The cause, an interstage resonance that moves onto
       1.5 fin as stage 2's input capacitance grows under drive, is damped by an interstage shunt of
       100 ohm in place of 2 kohm, and stage 2's cascode base sits at 0.75 vcc. ff_cold gives a spur
       rejection of 58.9 dB (the CI run of the chain, drawn core extracted).
     - spur and spur_mismatch rows (chain, every corner and sample); tests/test_harmonics.py
   * - 14
     - At ff_cold stage 2's cascode device of amp75 reaches 4.24 V peak Vcb against BVCBO of 3.8 V
       minimum (SG13G2 Process Specification, section 3.1), with its mean current rising from 9.0 to
       37.4 mA under drive and 226 mW for the chain. The driver's cascode reaches 3.34 V, and the
       tripler diodes about 1.05 V of reverse emitter-base voltage against BVEBO of 1.0 V minimum.
     - serious reliability risk
     - chain.sp prints every HBT's peak Vce and Vcb (the bias cells' own included), the amplifiers'
       largest Vcb (vcb_peak_v), each tripler diode's peak reverse voltage across the drawn core and
       each HBT's peak current per emitter. The largest peak Vcb is now 3.23 V (ff_cold). Each
       tripler diode is now a collector-base junction with base tied to emitter, so its reverse drop
       of up to 1.20 V falls on that junction (BVCBO 3.8 V) and none on the emitter-base junction.
       The peak currents over 3.5 mA per emitter stay open in signoff/pending with their figures.
     - vcb_peak and vcb_peak_mismatch rows (chain); the stress table of doc/datasheet.md
   * - 15
     - The driven window started at 6 ns, about one thermal time constant (5.2 ns from the kit's Rth
       and Cth). Started at 25 ns, rej_f1 at ff_cold moved from 40.1 to 44.8 dB and rej_f2 from 35.4 to
       33.5 dB, while pout moved under 0.01 dB.
     - serious risk to the rejection figures
     - The window starts at 22 ns, over four thermal time constants, and holds 32 periods. The same deck started at 27 ns, over five time constants, moved pout and
       both rejections by 0.08 dB or less at tt, ss_hot and ff_cold.
     - every chain run; the settling record in the README
   * - 16
     - A drawn bias_cell is extracted flat, so loop.sp, which placed the cell's two halves with a
       probe between them, would have gone on measuring the schematic.
     - blocks bias_loop on the drawn cell
     - Q3's base resistor moved out of the cell (finding 17), and loop.sp opens each loop between it
       and the cell's pin base, so the probe sits outside the drawn cell.
     - bias_loop row in signoff/bias_cell.toml (extracted cell, tt, ss_cold, ff_hot) and in
       signoff/wesmul.toml
   * - 17
     - One drawn bias_cell must serve three stages, but each stage had its own Q3 base resistor
       (16k, 10k, 16k) and emitter resistor (35, 20, 25 ohm) inside the cell, and an extracted
       netlist has no parameters. The emitter resistor's rppd was 0.03 to 0.26 um long, under the
       kit's 0.5 um, which the PCell would have drawn at about 50 ohm unseen by LVS.
     - blocks the drawn bias cell
     - Both resistors stand beside each stage in wesmul.sp (bias_trim_driver, _amp1, _amp2), in rppd
       1 um long and 9.4 to 16.5 um wide, and bias_cell has the pins base and emitter. iq, the chain
       and loop were run at tt before drawing: drift at most 7.3 %, headroom 0.61 V, 142.7 mW,
       76.9 deg.
     - iq, pdc and bias_loop rows on the extracted cell
   * - 18
     - Extraction gives capacitance only, so unequal series connections in the tripler core would
       give the same rej_f2 as equal ones, and the wiring's inductance would be missing from pout.
     - serious, the drawn symmetry is unguarded
     - layout/tripler_core.py prints each diode's connection lengths (24.73 um to x and 25.33 um to
       gnd for both), tests/test_tripler_layout.py holds the two diodes within 0.5 um, and tripler.sp
       carries the trees' inductance as two ind_q of 10 pH. The planted layout fault draws one
       diode's connections 0.60 um longer and is caught by that test.
     - tests/test_tripler_layout.py; the layout fault of signoff/tripler_core.toml; rej_f2 on the
       extracted core (tt, ss_hot, ff_cold)
   * - 19
     - ``make iq-sweep`` compared the compensated cell with the usual resistor-fed mirror at tt and
       2.5 V alone, where the mirror holds the driver within -2.7 and +3.5 % of its 12.09 mA from
       -40 to 125 C and the cell within -2.8 and +4.0 % of its 17.25 mA. The comparison hid the
       cell's advantage, which lies in supply and process.
     - hides the design's main advantage
     - ``make iq-sweep`` runs -40 to 125 C at 2.3, 2.5 and 2.7 V and at tt, ss and ff (corners tt,
       ss_cold and ff_cold), and prints each network's largest drift off its own tt, 2.5 V, 27 C
       current side by side: 9.7, 9.8 and 11.8 % for the cell against 34.6, 35.0 and 43.8 % for
       the mirror (driver, amp75 stage 1, amp75 stage 2).
     - ``make iq-sweep`` (tools/iq_table.py fails on a missing or incomplete run); the datasheet's
       quiescent-current plot and table
   * - 20
     - The model was to be fitted and compared at 25 GHz and each corner's own temperature only,
       while the datasheet plots it against fin and temperature, and the command line reads
       committed tables that no run compared with a fresh fit. A table could go stale after a
       design change with every row still met.
     - serious risk to the model's figures
     - The model bench runs its block simulations at 23, 25 and 27 GHz, moves each stage by its
       quiescent current and small-signal gain against temperature and supply, and compares the
       model with its own chain transient wherever it is asked. Project rows hold the model within
       1.5 dB at tt at 23 and 27 GHz (model_band) and at 80 C, where no table is fitted
       (model_temp), and the committed tables within 0.5 dB of the fresh fit (model_tables). The CI
       run of ``signoff run signoff/wesmul.toml`` gives 0.40 dB at worst over the corners (ff_cold),
       0.27 dB at 23 GHz, 0.10 dB at 80 C and 0 dB between the tables and the fresh fit.
     - model, model_band, model_temp and model_tables rows of signoff/wesmul.toml; the model fault
       (a decade slip in amp75's interstage capacitor, caught by model_pout at every corner)
   * - 21
     - A fresh clone could not run ``make test``, ``make layout`` or ``python -m wesmul.model``,
       because scipy, scikit-rf, gdstk and pytest were missing and no command of the README installed
       them, and requirements.txt pinned no version.
     - serious: a new user stops at the first command
     - Every make target depends on the project's own environment, .venv, which make builds from
       requirements.txt on first use, with every package pinned to one version. The README's usage
       opens with ``make bench`` and ``make test``, and .ci/run no longer installs anything of its
       own for Python.
     - .ci/run on a clean clone with an empty HOME, which runs ``make test``
   * - 22
     - signoff/pending gave one chain run as 380 CPU-seconds, a figure taken while other runs shared
       the cores. On a clean clone, one run took 130 to 170 CPU-seconds and the whole of CI 71
       CPU-minutes.
     - moderate: a wrong figure
     - Every CPU figure is the user time of one run, and the README and signoff/pending state what ran
       beside it.
     - chain_cpu on signoff/pending; the README's CI figures
   * - 23
     - Drawing the cascode cores renumbers Q1 and Q2, so every bench that read
       @q.xdut.xdriver.xq1 and the like would stop, and the binding current rows with it. mid was no
       pin, and the model bench listed driver and amp75, which would hide the drawn cores.
     - high
     - Every bench reads each stage's current from its emitter inductor's two branches, Q2's base
       current from its divider's resistors less the bypass return's current, and every junction
       voltage from the nets around the cell. mid is a pin. signoff/wesmul.toml and the model bench
       list the five leaf cells alone, and the benches include driver.sp and amp75.sp as plain files.
       Before anything was drawn, chain, iq, startup, iq_sweep and the model bench were run at tt on
       the split cells and compared with the design before the split: the quiescent figures were
       identical and the driven stage currents within 0.1 %.
     - iq, startup, chain and model rows on the five drawn cells
   * - 24
     - The signed-off stability rested on an ideal ground under each cascode base. With 15 pH in
       series with amp75's bypasses mu_amp75 fell from 1.129 to 0.933 at tt and 0.656 at ff_cold,
       and 30 pH under the driver's gave 0.87 at ff_cold.
     - high: an oscillating chain behind met rows
     - The cascode cores are drawn (layout/cascode.py) with each bypass's bottom plate on a short
       return to its own pin, cret. The return's inductance stands outside the cell, set from the
       drawn bypass loop: 7.44, 5.00 and 4.36 pH (carried as 7.5, 5.0 and 4.4 pH) for the driver and
       amp75's two stages.
     - mu_driver and mu_amp75 on the drawn cells; the locked mu rows of signoff/cascode_driver.toml,
       cascode_amp1.toml and cascode_amp2.toml
   * - 25
     - The base path modelled as ind_q adds a shunt loss that a strap and via stack do not have, and
       damps the very resonance that is judged.
     - high
     - The return is a plain inductor with the resistance of its metal and via stacks (lreturn and
       rreturn in driver.sp and amp75.sp, 0.25 and 0.32 ohm from the drawing).
     - the mu rows on the drawn cells
   * - 26
     - No bypass survived a bracket of 0.5 to 2 times the path, because the path was not known.
     - high
     - The drawn return is short and wide with parallel via stacks (90 under the driver's
       capacitor, 66 under each of amp75's), so the bracket covers the estimate's tolerance, 0.7 to
       1.4 times. A bypass may carry its own series resistor. amp75's stage 1 keeps 1 pF through
       3 ohm, and stage 2 has 650 fF through 1.5 ohm, because its 1 pF fell to 0.94 at 1.4 times its
       return with fast HBTs and slow passives at -40 C (``make crossings``).
     - mu_driver_lbase, mu_amp75_lbase and interstage_amp75_lbase at every corner
   * - 27
     - The gain and mu budgets conflict, because the gain enhancement is regeneration.
     - medium
     - The bypass is chosen by mu over the bracket first and by gain second. The driver's gain
       budget, which stability leaves unmet, stands on signoff/pending with its best figure.
     - doc/ctune.md (``make ctune``); signoff/pending
   * - 28
     - For the driver, a damped large capacitor beside a small one leaves the base resistive below
       the band and costs 2 to 6 dB of gain.
     - high
     - The driver keeps its 2 pF bypass through 3 ohm on a short return. The drawn core's collector
       wiring left the output nearly lossless above 100 GHz, so an output damper (50 ohm through
       30 fF) holds mu_driver there.
     - mu_driver rows; doc/ctune.md
   * - 29
     - A drawn core with its bypass inside and capacitance-only extraction has no place for the
       return's inductance, so the locked cascode rows would judge the bypass on an ideal ground.
     - high
     - Each core has the pin cret, and the return's inductance sits outside the cell in driver.sp
       and amp75.sp, so every configuration that places the extracted core has it.
     - the locked mu rows of the three cascode configurations
   * - 30
     - One detector curve made at 27 C cannot hold 2 dB over temperature: vdet - vdet_ref removes
       the base-emitter drop but not the conversion gain, which at a flat bias goes as 1/V_T or
       1/V_T squared, 2.2 to 3.7 dB off at the temperature ends. The tap reads the incident wave
       times (1 + Gamma_in), so the input match enters the reading, and a committed curve goes stale
       when the driver or the path changes.
     - high
     - The collector-loaded detector's rise goes as R I / V_T squared, so its current is a Widlar
       current on iref and rppd times a ratio of rsil to rppd (it rises about as T to the power 1.2,
       because the rectification itself falls with temperature), and its output resistor is rsil,
       which rises with temperature. The input match was retuned around the tap
       and is held with the path attached. The curve records the sha256 of every file its circuit
       comes from, and the post script fails on a stale curve with a message that names
       ``make detector-cal``.
     - det_err and det_table (detector bench at every corner); rl_in and det_loading (stab)
   * - 31
     - A detector designed to 2 mV a step fails its mismatch row: a pair of single instances has
       about 3.7 mV of offset sigma (10 % area sigma per instance), more than the step at -10 dBm.
     - high
     - The detector and its reference are four interleaved instances each, and the reading is taken
       less the path's own reading with the LO off (the zero reading), so each sample's offset
       drops out and only its gain error stays.
     - det_err_mismatch, from the chain's 0 dBm reading in its 10 fixed seeds at tt
   * - 32
     - A stepped detector run of about 70 ns cannot fit 90 CPU-seconds, and the cost budget rested
       on a chain figure taken under load.
     - high
     - The path settles within about 1.6 ns (a follower into the ADC's 2 pF), so each step holds
       100 periods, and the tripler drives 50 ohm in that bench. The mismatch and 0 dBm readings come
       from the chain's own runs, and the loading from the driver's S21 in stab. One detector run
       stays under 3 CPU-minutes.
     - the CPU figures of signoff/pending and the README
   * - 33
     - The detect path's Widlar resistor was rhigh, outside the specification's rsil and rppd, and
       no test read device types.
     - low
     - The bias is made from rppd and rsil alone, and a test reads every netlist's device types.
     - tests/test_device_types.py; det_err

Smaller points were taken into the design as they stood. Every drift, error and margin is printed
as a magnitude; det_loading_db, a change of gain, keeps its sign, because the path's tap is part of
the driver's match and raises its gain at most corners. iq.sp names the measures of its two analyses apart, because a failed measure keeps
its old value. The collector-substrate junction of the tripler diode on node x is simulated, and the
second harmonic is measured rather than assumed to cancel. amp75's small-signal gain at tt is 17.4 dB at
75 GHz, -20.8 dB at 25 GHz and -6.8 dB at 50 GHz (stab.sp on the schematic), 38 dB of selectivity at fin against
the 14 dB asked for. Q3 is a single instance, so the mismatch run moves each
stage's current by its own draw.

Two findings were added during the build and are not plan findings. The temperature drift of the
stage current (doc/failures.md) was covered by an emitter resistor on Q3 and is held by the iq rows.
ngspice's pulse source stalled the chain transient at a breakpoint, so the source is the same
trapezoid written as a clipped triangle (doc/failures.md).
