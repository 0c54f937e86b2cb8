..
   ==========================================================================
   pnp_guard_ring_fill.rst
   Guard ring fill over the pnp base wells
   ==========================================================================

Guard ring fill over the pnp base wells
=======================================

Cause. The kit's guard-ring procedure fills the whole area inside the ring
with its substrate type. Drawn around the 3×3 pnp array, the fill
overlapped the nine base wells, and Magic's full rules reported overlapping
layers on every base and the latch-up distance rule on every emitter.

Fix. The layout script erases the fill inside the ring and keeps it only
under the ring itself. The array then has no error in Magic's full rules
or in the kit's KLayout deck.
