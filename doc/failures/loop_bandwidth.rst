..
   ==========================================================================
   loop_bandwidth.rst
   First loop too slow
   ==========================================================================

First loop too slow
===================

Cause. The first amplifier reached a loop unity-gain frequency of only
63 kHz (scratch loop run of the schematic at tt), against at least 170 kHz
that the wake-up budget needs with about 8 pF on VG.

Fix. The output copies became three times the input loads, and the pair
(L = 4 µm) and its loads (L = 3 µm) were shortened to keep the phase margin
above 60°. The loop bench gives 174 to 191 kHz with 60.4° to 62.8° over the
three corners (schematic). The cost is an amplifier current of about 2.0 µA
against the 1.4 µA budget and a larger offset, which the next step must
recover.
