..
   ==========================================================================
   wake_bias_settling.rst
   Wake-up over the settling budget while the bias settled
   ==========================================================================

Wake-up over the settling budget while the bias settled
=======================================================

Cause. After the bias kick was made to end on VCN (failure note "Bias kick
ended late, then VCP left behind"), the wake bench settled in 21.8 µs at
ss_cold on the extracted macro, and in 25.6 µs in the worst of 30
mismatch samples, over the plan's 20 µs. VC starts at VDD after a
power-down and reaches its level through RC (about 4.5 MΩ), loaded by
xcvc (16 by 16 µm, about 0.5 pF) and the core cascodes' gates. Until VC
has settled the generator runs low, VCP sits high, the amplifier's PMOS
mirror is short of VDS, and VREF stays a few mV high. Two kicks on VC were
tried before and not kept (same note), because VC then started far below
its level and the macro peaked at 789 mV (extracted) and 651 mV
(schematic, weaker kick) at ss_cold.

Fix. xcvc became 11 by 11 µm, which was expected to halve VC's time
constant to about 1.1 µs. A later measurement of the schematic at tt
found otherwise: VC takes 93% of a VDD edge at once and settles to 1% in
9 µs, a tail of about 5.7 µs that VBP and VCN share, so the generator
itself and not the capacitor sets it. The wake bench then settled within 11.3 µs at the three corners
and 13.6 µs at the crossings (ff_highrc_hot), and in 12.2 µs in the worst
of 30 mismatch samples at ss_cold, with every peak at or below 621 mV
(extracted macro, commit e7e8564). The capacitor holds VC to VDD under
ripple, so the smaller one costs some rejection. In ``make crossings``
(extracted macro) the ripple deck's 1 MHz square moved VREF by up to 0.41%
(0.36% before) and its 100 kHz square by up to 0.77% (0.68% before), both
within their limits
and the 1 MHz figure within the plan's 0.5% target. SETTLE_CYCLES then
fell from 42 to 24 and READY from 43 to 45 µs to 25 to 27 µs after EN.
