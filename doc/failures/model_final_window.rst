..
   ==========================================================================
   model_final_window.rst
   Model bench took its final value too early
   ==========================================================================

Model bench took its final value too early
==========================================

Cause. The model bench ran its transients for 24 µs after EN and took the
final value as the mean of the last 2 µs. At ss_cold the transistors' VREF
peaks at 611 mV about 19 µs after EN and relaxes with a time constant of
about 5 µs to 602.4 mV, so the window took 607.2 mV as final. The band
then sat 4.8 mV high, and the transistors entered it 16.78 µs after EN
instead of 21.94 µs. The model, which had no slow tail, entered its band at
15.57 µs, so the row was met at 7.2% only because the transistors' final
value was wrong. These figures are the first 24 µs of the 48 µs ss_cold run
of the model bench at commit ae36111 (extracted macro), measured again with
the 24 µs window.

Fix. The runs last 48 µs after EN, as the wake bench's 50 µs windows do,
and the final value is the mean over 46 to 48 µs. The bench then missed the
row at ss_cold, as the note Model missed the bias's slow settling at
ss_cold describes.
