..
   ==========================================================================
   untrimmed_spread.rst
   Untrimmed spread of 2.9% from the amplifier and the core mirrors
   ==========================================================================

Untrimmed spread of 2.9% from the amplifier and the core mirrors
================================================================

Cause. On the first cut VREF at code 1000 spread by 2.92% σ over 200
samples at tt (schematic), so the trim could not reach every part. A
sensitivity run of the schematic at tt, which moves the threshold of one
device group at a time by 1 mV and weights each group by the kit's
mismatch coefficient for its area, gave 2.98% and split it into 15.6 mV
from the amplifier and 8.7 mV from the core mirrors. The amplifier's
offset was 1.58 mV σ at 9.9 mV of VREF per mV at the taps (tap at 0.61).
Its lvt pair (224 µm² a side), its weak-inversion NMOS loads and copies
(42 and 126 µm² a side, gm/ID 23.6 against the pair's 18.9) and its lvt
output mirror each gave 0.38 to 0.67 mV a side. M2 alone gave 7.0 mV at
VREF, with M1 to M3 at 160 µm² each.

Fix.

- The taps moved from 27 of 44 units to 39 of 44 (0.89 of VEB). The gain
  from tap offset to VREF fell to 6.8 mV per mV and the tap impedance that
  the pair loads fell from about 250 to 155 kΩ. The tail's measured
  headroom at ss_cold and 1.57 V (0.42 V on the first cut) allowed it.
- The pair has 600 µm² a side (0.41 mV a side).
- The NMOS loads and copies are equal groups of 64 µm², each with three
  resistor units in its source (0.24 mV each).
- The PMOS output mirror is pfet_01v8, whose coefficient is 5.9 mV·µm
  against 10.9 mV·µm for lvt, with 84 µm² a side and the same
  degeneration (0.30 mV a side).
- M1 to M3 have 640 µm² each at L = 20 µm, which also lowers their gm/ID
  from 10.4 to 9.1 and with it every mirror sensitivity.

The amplifier's offset is now 0.86 mV σ, 5.9 mV at VREF, and the mirrors
give 3.8 mV (sensitivity run, schematic). The trim bench with 30 samples
gives a spread of 1.02% at tt, 1.04% at ss_cold and 1.01% at ff_hot, and
the tc bench with 200 samples at tt gives 1.21% at code 1000 and 27 °C
with every sample within 3.7% of the mean (schematic).
