..
   ==========================================================================
   layout_snake_ring_spacing.rst
   Well ring too close to the snake bends
   ==========================================================================

Well ring too close to the snake bends
======================================

Cause. The n-well ring of the bias generator's VDD array was first drawn
0.65 um from the ends of the units, as the kit's generator spaces it from
the heads. At the bends the resistor body runs to the very end of the
unit, and Magic's rules reported the precision resistor's distance to n+
diffusion (rpm.3, rpm.6 and nsd.5a) at the foot of the array.

Fix. Both arrays' rings sit 0.9 um from the bends.
