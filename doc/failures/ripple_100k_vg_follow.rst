..
   ==========================================================================
   ripple_100k_vg_follow.rst
   VREF near the limit under 100 kHz square ripple
   ==========================================================================

VREF near the limit under 100 kHz square ripple
===============================================

Cause. On the first cut a 100 mV square of 100 kHz on VDD moved VREF by
0.998% at ss_cold and 0.85% at tt (ripple bench with a 10 µs period,
schematic), against 0.43% at 1 MHz. A scratch transient of the schematic
at ss_cold showed why. After each edge VG followed VDD by only 99.0%,
because about 1% of its capacitance goes to ground (wire load, start-up
pull-down and amplifier NMOS cascode drains) and the rest, about 7 pF, to
VDD. The mirrors then saw 1 mV more VSG, VREF rose by 5.7 mV as R3 charged
its load, and the loop took 1 to 2 µs to pull VG back. A 1 MHz square
reverses before VREF gets there, so the slower square is the worse one.

Fix. The mirror gates now put about 8.4 pF from VG to VDD (1.9 pF before)
beside 2.5 pF of CC (5 pF before), so VG follows VDD by 99.3% to 99.4% at
10 MHz over the corners (scratch AC run of the schematic). At gm/ID of 9.1
instead of 10.4 the mirrors also turn less of the remaining error into
current. That gave 0.72% at ss_cold. The degeneration of the amplifier's
PMOS mirror, added for phase margin, lowered it further, by a mechanism
that was not isolated. The ripple bench with a 10 µs period now gives
0.41% at tt, 0.56% at ss_cold and 0.33% at ff_hot, and at most 0.57% at
the four crossing corners (schematic).
