Design review
=============

The plan of WESMUL was reviewed by reading and hand calculation before any circuit was drawn, and a
second reading of the plan raised two more cases. Figures quoted below are from the schematic, from
the bench that each row names. Each finding below gives the failing case, its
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
       This holds at tt, but at ff_cold stage 2 of amp75 still reverses about 120 uA of base
       current under drive, about 60 mV at its base, and the case stays open.
     - chain.sp prints Q2's base currents and each HBT's peak Vce and Vcb; open at ff_cold in
       signoff/pending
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

Smaller points were taken into the design as they stood. Every drift, error and margin is printed
as a magnitude. iq.sp names the measures of its two analyses apart, because a failed measure keeps
its old value. The collector-substrate junction of the tripler diode on node x is simulated, and the
second harmonic is measured rather than assumed to cancel. amp75's small-signal gain at tt is 17.4 dB at
75 GHz, -20.8 dB at 25 GHz and -6.8 dB at 50 GHz (stab.sp on the schematic), 38 dB of selectivity at fin against
the 14 dB asked for. Q3 is a single instance, so the mismatch run moves each
stage's current by its own draw.

Two findings were added during the build and are not plan findings. The temperature drift of the
stage current (doc/failures.md) was covered by an emitter resistor on Q3 and is held by the iq rows.
ngspice's pulse source stalled the chain transient at a breakpoint, so the source is the same
trapezoid written as a clipped triangle (doc/failures.md).
