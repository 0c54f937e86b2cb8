..
   ==========================================================================
   model_short_powerdown.rst
   Model woke early after a short power-down
   ==========================================================================

Model woke early after a short power-down
=========================================

Cause. When EN rose, the model held VREF at the value it had decayed to
while EN was low and ramped up from there after DELAY_NS. On the
transistors the bias and the start-up restart and the core carries no
current until the start-up delay has passed, so VREF keeps falling
through R3 and the wake takes about as long as one from a full
power-down. The model bench compared only a wake from the power-down
operating point, so it did not see this. With EN low for 20 ns, 200 ns and
1 µs at code 1000, the model bench at commit 5f9fd17 (extracted macro)
gave these times from EN into the 1% band.

.. list-table:: Table 1. Model against transistors before the fix
   :header-rows: 1

   * - EN low
     - tt, model / transistors
     - ss_cold
     - ff_hot
   * - 20 ns
     - 3.36 / 8.48 µs (60.4%)
     - 4.19 / 9.09 µs (53.9%)
     - 2.90 / 10.10 µs (71.3%)
   * - 200 ns
     - 5.70 / 9.26 µs (38.4%)
     - 6.45 / 11.07 µs (41.7%)
     - 5.82 / 10.38 µs (43.9%)
   * - 1 µs
     - 8.84 / 9.32 µs (5.1%)
     - 9.61 / 11.07 µs (13.2%)
     - 9.79 / 10.48 µs (6.6%)

Two parameters were not from the transistors either. TRIM_STEP was a fixed
0.63% a code, where the extracted macro steps 0.773%, and TAU_OFF_NS was
420 ns, R3 times 1 pF, where R3's own and the wiring's capacitance give
the extracted macro 506 to 571 ns over the corners (both from the model
bench on commit 313cb49).

Fix. VREF decays with TAU_OFF_NS until DELAY_NS after EN rises and then
ramps from where it is, and the bias term starts at the step where the
ramp hands over to TAU_NS. The model bench takes TRIM_STEP from its code
0000 and code 1000 runs and TAU_OFF_NS from a fall of EN at code 1000, and
its compared run goes on with the three power-downs. The project's row
model_agreement_rewake takes the worst of them at most 15%. On commit
313cb49 it gave 9.2%, 11.6% and 2.5% at tt, ss_cold and ff_hot (extracted
macro), with
model_agreement unchanged at 2.1%, 8.7% and 0.1% (model record, Table 3).
