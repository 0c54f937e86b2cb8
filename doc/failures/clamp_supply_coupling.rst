..
   ==========================================================================
   clamp_supply_coupling.rst
   VC clamp coupling the supply at ff_hot
   ==========================================================================

VC clamp coupling the supply at ff_hot
======================================

Cause. The first psr run at ff_hot gave −32 dB at DC (scratch run of the
schematic). The PMOS clamp on VC had its gate on EN and L = 0.15 µm. It
leaked 4.6 nA, and since its gate sat on a level that did not follow VDD,
its VSG carried the supply ripple and VC moved by 1.4 V/V.

Fix. Every PMOS clamp takes a buffered enable from its own block, so its
gate sits at VDD while running and its VSG stays at 0 V, and the clamps have
L = 0.5 µm. The psr bench gives −82.2 dB at DC at ff_hot (schematic).
