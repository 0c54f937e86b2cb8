..
   ==========================================================================
   design_review.rst
   Design review findings and their covering runs
   ==========================================================================

Teal-anchor design review
=========================

1 Findings
----------

The plan was reviewed before design work by passes that had only the
specification and the plan, and that reported only faults shown with a
failing case. A second reading of the plan later added DR8 and DR9. Table 1
lists every finding with its fix and the test or run that covers it. Where
the covering run is not built yet, the entry says so and the item stands in
the pending list of the sign-off configuration. The figures of the failing
cases are the review's own estimates, worked by calculation against the
kit's device models with no simulation.

.. list-table:: Table 1. Findings, fixes and covering runs
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With pfet_01v8 mirrors (threshold about −1.18 V at ss, −40 °C), VG
       sits at 0.24 V at 1.57 V, under what the NMOS pull-down needs.
     - fatal
     - Mirrors and cascodes in pfet_01v8_lvt, pair common mode set by
       R2b/R2 and checked at both ends.
     - ``make headroom`` (VDS − VDSsat of every device at ss_cold with
       1.57 V and ff_hot with 1.62 V, result in the headroom record), and
       every row at ss_cold and ff_hot.
   * - DR2
     - A start-up released on branch current lets go while the loop has no
       gain, and a short power-down that leaves VG half way can relax.
     - fatal
     - startup holds its pull-down until VX passes a low-current VEB
       replica biased from cascode_bias, and decides on VX, not VG.
     - wake bench (full power-down and a 300 ns power-down, both judged by
       ready_time and ready_accuracy), power_on at 1 µs and 100 µs ramps.
       The wake run with 30 mismatch samples at ss_cold is a later make
       target and stands in the pending list.
   * - DR3
     - Starting values from the low-power reverse bandgap design paper's device give about 148 ppm/°C and
       590 mV at code 1000 with the kit's pnp.
     - serious
     - Unit counts restarted from the kit's pnp model and fixed by a
       temperature sweep of the core.
     - tc bench (tc_box) and wake bench (vref_typical) at tt.
   * - DR4
     - One shorting switch per bit makes the carry step 0.90% and the range
       15·LSB − ΣRon, and no row measured either.
     - serious
     - A segment path and a bypass path per bit with equal switches, LSB of
       0.775%, range as the full-scale correction range.
     - trim bench (trim_step, trim_range, 30 samples at every corner) and
       the unit tests of the step and range arithmetic.
   * - DR5
     - With EN high at power-on the sequencer flops start at random and
       READY can rise with VREF near 0 V.
     - serious
     - The sequencer also clears on RST_N, low during power-on.
     - rst_n in the RTL and in the power_on bench (RST_N low during the
       ramp). The sequencer's random power-up test comes with its
       testbench and stands in the pending list.
   * - DR6
     - The wake-up split did not close (about 24 µs against 20 µs), and
       READY kept only 1.7 times the settling time.
     - serious
     - Unity-gain frequency of at least 170 kHz at 60°, start-up through
       most of the VG swing, no filter capacitor, SETTLE_CYCLES from the
       worst measured settling.
     - ready_time and ready_accuracy at every corner, the loop bench's
       phase margin. model_agreement comes with the model.
   * - DR7
     - With the taps wired the other way round the loop is positive and
       the core latches at a rail.
     - minor
     - INP is the Y-side tap and raises VG, stated beside the amplifier's
       instance in the analog top.
     - loop bench (phase margin) and the wake bench at every corner.
   * - DR8
     - No bench woke the macro again after it had run, so a bias start-up
       that needs time to re-arm could leave VREF at 0 V with READY high.
     - serious
     - cascode_bias's start-up senses the generator's own current. The wake
       bench wakes again after power-downs of 0.2, 1 and 10 µs.
     - wake bench, every wake judged by ready_time and ready_accuracy.
   * - DR9
     - At power-on the power_on row checked only the final VREF, so READY
       could rise while VREF was still far off.
     - serious
     - power_on releases RST_N at the ramp's end and measures VREF at
       READY's rising edge. SETTLE_CYCLES must cover power-on settling.
     - power_on bench, row power_on_ready_accuracy of the project's own
       configuration (within 1% of the final VREF, both ramps).
