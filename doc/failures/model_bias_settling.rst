..
   ==========================================================================
   model_bias_settling.rst
   Model missed the bias's slow settling at ss_cold
   ==========================================================================

Model missed the bias's slow settling at ss_cold
================================================

Cause. The model had only the start-up delay, the slew and the loop's τ,
and τ comes from a small step into VG with the bias settled. After a
power-down the bias generator's VC settles through RC for several µs, and
the amplifier's offset holds VREF a few mV high until it has. At ss_cold
the transistors' VREF leaves its 1% band for the last time on that tail,
21.94 µs after EN, while the model entered its band at 15.57 µs. The row
missed at 29.0% (model bench at ss_cold, commit 4bff719, extracted macro).

Fix. The model adds V_final·BIAS_ERROR·(e^(−t'/BIAS_TAU_NS) − e^(−t'/TAU_NS)),
with t' the time since its ramp hands over to τ. The bench fits
BIAS_TAU_NS and BIAS_ERROR to the slow tail of the code 0000 wake-up, which
is not the compared run. The row is then met at 0.58% at ss_cold, 8.94% at
tt and 3.99% at ff_hot (model bench at commit ae36111, extracted macro).
