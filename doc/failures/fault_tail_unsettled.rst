..
   ==========================================================================
   fault_tail_unsettled.rst
   Tail fault left the wake bench without a value
   ==========================================================================

Tail fault left the wake bench without a value
==============================================

Cause. The circuit fault that moves the model's τ first drew the
amplifier's tail at a tenth of its width. Once SETTLE_CYCLES rose to 42,
READY came at 44 µs, by which time even that slow loop had settled, and
ready_accuracy passed (0.92% at ss_cold). Drawn at the kit's minimum width
instead, the tail left VREF outside its band at the end of the wake
bench's 50 µs window at ss_cold. The bench then gives no value, and the
sign-off run's fault check, which counts only a row item that goes from
pass to fail, did not count it (sign-off run of commit ae78332).

Fix. Two widths between were run on a patched copy (wake bench, extracted,
three corners). At 0.75 µm ff_hot still passed (0.98%). At 0.65 µm every
wake settled inside its window (46.9 µs at worst) and ready_accuracy
missed at every corner (1.48%, 3.56% and 1.32%). The fault now draws the
tail 0.65 µm wide.
