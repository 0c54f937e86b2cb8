..
   ==========================================================================
   amp_output_cascode.rst
   Amplifier output cascode in triode at ff_hot
   ==========================================================================

Amplifier output cascode in triode at ff_hot
============================================

Cause. In the first cut of error_amp the DC loop gain at ff_hot was 55 dB
(scratch loop runs of the schematic). VG sits only about 0.45 V below VDD
there, and the PMOS output cascode took too much of it, so it ran in triode
and its output resistance collapsed.

Fix. The drop across the RP string that sets VCP was cut to 8 units, and the
cascodes became W = 4 µm, L = 4 µm, so the mirror and its cascode share the
headroom. The loop bench gives 58.5 dB at ff_hot (schematic), and the
headroom run leaves the cascode 41 mV of margin at 1.62 V.
