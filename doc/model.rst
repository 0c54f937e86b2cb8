..
   ==========================================================================
   model.rst
   Model bench: parameters, comparison and corner figures
   ==========================================================================

Model bench
===========

1 Model
-------

The real-number model (model/teal_anchor_model.sv) holds VREF at 0 V for
DELAY_NS after EN rises, raises it at SLEW_V_PER_US until its distance from
the final value is SLEW_V_PER_US × TAU_NS, where the exponential's own slope
equals the slew, and then settles with TAU_NS. The final value is
VREF_NOMINAL scaled by the trim code plus the supply term. The ramp is the
mirror current's rise across R3, so SLEW_V_PER_US holds at code 1000 and
scales with the code like the final value.

2 Bench
-------

The model bench (benches/model.py) is one command bench. At the corner
under test it runs three transistor transients of the macro through the
sign-off header and netlist, with EN, TRIM and CLK through 1 kΩ, 5 ns edges
and VREF loaded with 1 pF, and then the model in Icarus. Table 1 lists the
runs.

.. list-table:: Table 1. Runs of the model bench
   :header-rows: 1

   * - Run
     - Conditions
     - Gives
   * - wake_0000
     - code 0000, EN rises at 1 µs from the power-down operating point, 24 µs after EN
     - DELAY_NS and SLEW_V_PER_US
   * - step
     - code 1000, running from its operating point, 10 nA into VG from 2 µs, 16 µs after the step
     - TAU_NS and VREF_NOMINAL
   * - wake_1000
     - code 1000, EN as in wake_0000
     - t_settle_transistor_us
   * - model
     - Icarus, code 1000, EN as in wake_0000, the parameters above
     - t_settle_model_us

The start-up ramp is the straight line through the last upward crossings of
10% and 90% of the run's final value. SLEW_V_PER_US is its slope, scaled
from code 0000 to code 1000 by the ratio of the two final values, and
DELAY_NS runs from EN's 50% crossing to where the line leaves 0 V. The
model's ramp is that line.

A current into VG acts as an input offset of the error amplifier, so VREF
moves to a new value (5 to 7 mV lower over the corners) through the loop's own
settling rather than through R3 and the load. TAU_NS is fitted by least
squares to ln|VREF − final| over the tail of that step, from where the
deviation first falls under a third of its peak to where it first falls
under a thirtieth. A fit with r² under 0.99 fails. At ss_cold the loop
slightly overshoots (18 µV, 0.25% of the step) and the tail bends towards
its zero crossing, so r² is lower there than at the other corners. The
fitted τ is the effective constant of that second-order tail, not
1/(2π·UGF).

The settling time runs from EN's 50% crossing to the instant VREF enters
its 1% band for good, interpolated at the band edge. The final value is
the mean over the last 2 µs of the run. The transistor and model runs use
the same measurement code (benches/model_measure.py). The figure of the
row is settle_error_pct = 100·|t_model − t_transistor| / t_transistor.

3 Figures
---------

Table 2 gives the figures of the extracted macro, each from one
``signoff sim`` run of the model bench, as committed with this record, at
its corner on the flat extraction of the drawn macro.

.. list-table:: Table 2. Model bench figures (extracted macro)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - delay_ns
     - 1022
     - 3234
     - 434
   * - slew_v_per_us
     - 0.0740
     - 0.0803
     - 0.0544
   * - tau_ns
     - 841
     - 669
     - 1020
   * - tau_fit_r2
     - 0.9985
     - 0.9945
     - 0.9997
   * - t_settle_transistor_us
     - 10.53
     - 12.51
     - 12.65
   * - t_settle_model_us
     - 10.30
     - 11.53
     - 12.73
   * - settle_error_pct (at most 15%)
     - 2.20
     - 7.86
     - 0.61

At ss_cold the transistors approach their final value more slowly than the
small step's τ, so the model enters the band about 1 µs early there. The
wake-up also carries a slower settling that the step does not show. VREF
rises to 604.9 mV about 15 µs after EN and relaxes from there with a time
constant of about 6 µs towards its operating-point value of 602.3 mV. The
node behind it has not been identified. Both VREF waveforms stay inside the
band once they have entered it.

One corner of the bench takes about 17 s of CPU time on the extracted
macro and about 9 s on the schematics. ``make model`` runs it at tt.
