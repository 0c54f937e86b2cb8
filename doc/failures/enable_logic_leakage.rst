..
   ==========================================================================
   enable_logic_leakage.rst
   Enable logic leakage at 85 °C
   ==========================================================================

Enable logic leakage at 85 °C
=============================

Cause. The enable inverters and buffers of error_amp and cascode_bias were
minimum devices of L = 0.15 µm. At ff_hot each block leaked about 37 nA
through them, in power-down and while running (scratch operating points of
the schematic). The trim decode, which stays powered in power-down, leaked
in the same way.

Fix. The PMOS of those gates are W = 0.42 µm, L = 1 µm and the NMOS
L = 0.5 µm, and the trim decode devices are L = 0.5 µm. The enable gates of
bandgap_core are still minimum devices, which is left for the power-down
current work of the next step.
