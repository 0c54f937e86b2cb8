..
   ==========================================================================
   model.rst
   Model bench: parameters, comparison and corner figures
   ==========================================================================

Model bench
===========

1 Model
-------

The real-number model (model/teal_anchor_model.sv) follows the macro's
wake-up in three parts. While EN is low, and for DELAY_NS after it rises,
VREF decays through R3 and the load with TAU_OFF_NS, because the core
carries no current until the bias and the start-up have restarted. VREF
then rises at SLEW_V_PER_US from where it has decayed to, until its
distance from the final value is SLEW_V_PER_US × TAU_NS, where the
exponential's own slope equals the slew, and then settles with TAU_NS. The
final value is VREF_NOMINAL·(1 + TRIM_STEP·(code − 8)) plus the supply term.
The ramp is the mirror current's rise across R3, so SLEW_V_PER_US holds at
code 1000 and scales with the code like the final value. After a long
power-down VREF starts the ramp from 0 V. After a short one it starts from
what is left of the old value, because the decay goes on through
DELAY_NS. After a 20 ns glitch that is 2 to 41 mV over the corners, by the
model's equations with the parameters of Table 3.

The slow settling of the bias is added to that path from the release
t_r, the instant where the ramp hands over to TAU_NS:

    VREF(t) = path(t) + V_final·BIAS_ERROR·(e^(−(t − t_r)/BIAS_TAU_NS) − e^(−(t − t_r)/TAU_NS))

The bias's error reaches VREF through the loop, so the term rises with
TAU_NS from zero at t_r and then decays with BIAS_TAU_NS. Its tail is
V_final·BIAS_ERROR·e^(−(t − t_r)/BIAS_TAU_NS), relative to the final value,
so it scales with the code like the rest of the path. t_r is the first
model step after EN rises at which the ramp hands over to TAU_NS, about
DELAY_NS + (V_final − SLEW·TAU)/SLEW after EN from a long power-down, the
same at every code. BIAS_ERROR = 0 (the default) leaves the path alone.
Table 1 lists the parameters of the wake-up and the power-down.

.. list-table:: Table 1. Wake-up parameters of the model
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - DELAY_NS
     - 2000
     - dead time from EN to the ramp
   * - SLEW_V_PER_US
     - 0.3
     - ramp slope at code 1000
   * - TAU_NS
     - 2500
     - the loop's settling after the ramp
   * - BIAS_ERROR
     - 0
     - relative error of VREF from the bias, at t_r
   * - BIAS_TAU_NS
     - 5000
     - time constant of the bias's settling
   * - TRIM_STEP
     - 0.00773
     - relative step of the final value per code, the tt figure
   * - TAU_OFF_NS
     - 544
     - decay through R3, the load and the wiring at code 1000, the tt figure

The term stands for the settling of the bias after a power-down. VC (the
core's cascode gate from the self-biased generator in cascode_bias) starts
at VDD and reaches its level through RC (about 4.5 MΩ at typical), loaded
by its decoupling capacitor and the core cascodes' gates. Until then the
generator's current is low and VCP (VCPA less the generator current times
RP) sits high. The amplifier's PMOS output mirror is then short of VDS, and
its offset moves VREF up, which decays with the bias. This account rests on
node waveforms of the schematic at ss_cold, taken before VC's capacitor
was made smaller, and these waveforms are not recorded with the figures
below. With the smaller capacitor the tail is left at ss_cold alone, 0.13%
at the fit's start, and stays under 0.05% at tt and ff_hot (Table 3).

2 Bench
-------

The model bench (benches/model.py) is one command bench. At the corner
under test it runs four transistor transients of the macro through the
sign-off header and netlist, with EN, TRIM and CLK through 1 kΩ, 5 ns edges
and VREF loaded with 1 pF, and then the model in Icarus. Table 2 lists the
runs.

.. list-table:: Table 2. Runs of the model bench
   :header-rows: 1

   * - Run
     - Conditions
     - Gives
   * - wake_0000
     - code 0000, EN rises at 1 µs from the power-down operating point, 48 µs after EN
     - DELAY_NS, SLEW_V_PER_US, BIAS_ERROR and BIAS_TAU_NS
   * - step
     - code 1000, running from its operating point, 10 nA into VG from 2 µs, 16 µs after the step
     - TAU_NS, VREF_NOMINAL, and TRIM_STEP with wake_0000
   * - fall
     - code 1000, running from its operating point, EN falls at 1 µs, 4 µs after the fall
     - TAU_OFF_NS
   * - wake_1000
     - code 1000, EN as in wake_0000, then EN low for 20 ns, 200 ns and 1 µs, each power-down 48 µs after the rise before it, 48 µs after the last rise
     - t_settle_transistor_us and the three rewake_*_transistor_us
   * - model
     - Icarus, code 1000, EN as in wake_1000, the parameters above
     - t_settle_model_us and the three rewake_*_model_us

The start-up ramp is the straight line through the last upward crossings of
10% and 90% of the run's final value. SLEW_V_PER_US is its slope, scaled
from code 0000 to code 1000 by the ratio of the two final values, and
DELAY_NS runs from EN's 50% crossing to where the line leaves 0 V. The
model's ramp is that line.

A current into VG acts as an input offset of the error amplifier, so VREF
moves to a new value (5.0 to 7.1 mV lower over the corners in the sign-off
run of Section 3) through the loop's own settling rather than through R3
and the load. TAU_NS is fitted by least
squares to ln|VREF − final| over the tail of that step, from where the
deviation first falls under a third of its peak to where it first falls
under a thirtieth. A fit with r² under 0.99 fails. At ss_cold the loop
slightly overshoots (18 µV, 0.26% of the step) and the tail bends towards
its zero crossing, so r² is lower there than at the other corners. The
fitted τ is the effective constant of that second-order tail, not
1/(2π·UGF). The bias is settled during the step, so the step does not show
the slow term.

TRIM_STEP comes from the final value of wake_0000 and VREF before the step
at code 1000, with the supply term taken off both, as
TRIM_STEP = (1 − V_0000/V_1000)/8. TAU_OFF_NS comes from the fall run. With
VREF before the fall (the mean over 0.5 µs) as 100%, it is the time from
the first downward crossing of 80% to that of 20%, divided by ln 4, as
for an exponential. The bench also prints the time from EN's 50% crossing
to VREF's 1/e point (fall_to_1e_ns), 17 to 20 ns longer over the corners
in Table 3, which holds the delay before VREF starts to fall.

The slow tail of wake_0000 gives the bias's parameters. It is fitted from
ten TAU_NS after the ramp's 90% crossing, where the loop's own approach has
died away, to the end of the run. VREF is fitted there as
c + a·e^(−(t − t_start)/τ) by least squares, each sample weighted by its
share of the time, with τ searched on a logarithmic grid from a hundredth
to twice the window and refined by golden section. BIAS_TAU_NS is τ, and
BIAS_ERROR is a/c carried back along the fitted exponential to t_r. The
bench fails on a window of fewer than 20 samples, a τ at either end of the
search, a window shorter than three τ, or a fit with r² under 0.99. A tail
that stays within 0.05% of the final value (a twentieth of the 1% band)
over the whole window is measured as no tail, since it cannot move the band
entry. BIAS_ERROR is then 0, the bench says so on its error output, and
bias_tau_ns and bias_fit_r2 are not printed.

The settling time runs from EN's 50% crossing to the instant VREF enters
its 1% band for good, interpolated at the band edge. wake_1000 and the
model's run are cut into one piece for each rise of EN, from the middle of
the power-down before it to 50 ns before the next fall, and each measured
low time must lie within 5 ns of its schedule. The final value of a piece
is its mean over its last 2 µs, about 46 to 48 µs after its rise. The transistor
and model runs use the same measurement code (benches/model_measure.py).
The first wake gives the row model_agreement,
``settle_error_pct = 100·|t_model − t_transistor| / t_transistor``. The three
wakes after a power-down give rewake_20ns_error_pct, rewake_200ns_error_pct
and rewake_1us_error_pct the same way, and the project's row
model_agreement_rewake takes the worst of them, rewake_error_pct.

3 Figures
---------

Table 3 gives the figures of the extracted macro, from the flat extraction
of the drawn macro. Each column is one corner of the model bench, run by
``signoff sim signoff/teal_anchor.toml model --corner tt,ss_cold,ff_hot``
on commit 313cb49.

.. list-table:: Table 3. Model bench figures (extracted macro)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - delay_ns
     - 2077
     - 3168
     - 1337
   * - slew_v_per_us
     - 0.1018
     - 0.0959
     - 0.0800
   * - tau_ns
     - 839
     - 667
     - 1019
   * - tau_fit_r2
     - 0.9984
     - 0.9944
     - 0.9997
   * - trim_step_pct
     - 0.7734
     - 0.7731
     - 0.7735
   * - tau_off_ns
     - 544
     - 571
     - 506
   * - fall_to_1e_ns
     - 561
     - 591
     - 526
   * - bias_fit_start_us
     - 15.81
     - 15.50
     - 18.29
   * - bias_tail_pct (at the fit's start)
     - 0 (under 0.05%)
     - 0.139
     - 0 (under 0.05%)
   * - bias_tau_ns
     - none
     - 5069
     - none
   * - bias_fit_r2
     - none
     - 0.9970
     - none
   * - release_us
     - 7.16
     - 8.78
     - 7.83
   * - bias_error_pct
     - 0
     - 0.522
     - 0
   * - t_settle_transistor_us
     - 9.58
     - 11.14
     - 10.50
   * - t_settle_model_us
     - 9.38
     - 10.17
     - 10.49
   * - settle_error_pct (model_agreement, at most 15%)
     - 2.08
     - 8.74
     - 0.12
   * - rewake_20ns_transistor_us / _model_us
     - 8.48 / 9.26
     - 9.09 / 10.14
     - 10.10 / 9.96
   * - rewake_200ns_transistor_us / _model_us
     - 9.26 / 9.29
     - 11.07 / 10.15
     - 10.38 / 10.12
   * - rewake_1us_transistor_us / _model_us
     - 9.32 / 9.36
     - 11.07 / 10.16
     - 10.48 / 10.41
   * - rewake_error_pct (model_agreement_rewake, at most 15%)
     - 9.16
     - 11.60
     - 2.53

At ss_cold the code 0000 wake keeps a small tail, 0.14% of its final value
at the fit's start, which decays with about 5.1 µs. The model enters the
band about 1.0 µs before the transistors there. At tt and ff_hot the tail
stays within 0.05% of the final value from the fit's start, so BIAS_ERROR
is 0, and the model enters the band 0.2 µs and 0.01 µs early.

After a power-down of 200 ns or 1 µs the transistors wake 0.02 to 0.32 µs
sooner than from a long power-down, and the model 0.01 to 0.37 µs sooner.
After the 20 ns glitch the transistors wake 0.4 to 2.1 µs sooner, which
the model, starting its ramp from a few mV (Section 1), does not follow. The node waveforms behind the transistors' quicker wake were not
examined. It gives the largest differences of the row, the model 9.2%
late at tt and 11.6% at ss_cold.

One corner of the bench takes about 37 s of CPU time on the extracted
macro (37.5 s of user time for tt in the run of Table 3). ``make model``
runs it at tt.
