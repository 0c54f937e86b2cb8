..
   ==========================================================================
   vg_clamp_leakage.rst
   VG clamp leakage at the hot corner
   ==========================================================================

VG clamp leakage at the hot corner
==================================

Cause. The first power-down clamp on VG was a pfet_01v8 of L = 0.15 µm. At
85 °C it leaked 1 to 4 nA into VG while off. The error amplifier had to
hold that current with about 100 µV of offset at its input, which the core
multiplies onto VREF, and the box TC at tt rose to 30.8 ppm/°C (scratch
temperature sweep of the schematic).

Fix. The clamp is now L = 1 µm and leaks about 1 pA. The box TC at tt fell
to 18 ppm/°C (tc bench, schematic).
