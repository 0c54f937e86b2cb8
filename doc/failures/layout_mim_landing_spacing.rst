..
   ==========================================================================
   layout_mim_landing_spacing.rst
   Capacitor landings too close to their plates
   ==========================================================================

Capacitor landings too close to their plates
============================================

Cause. The bias generator's decoupling capacitors lie over the VDD array,
and each top plate rises in metal4 to a metal3 landing on its way to
channel T0. The first landings sat 1.0 um above the plate's metal3. The
kit's KLayout deck requires 1.2 um from a bottom plate to other metal3
(capm.2b), and Magic's rules 1.34 um from the capacitor (capm.11).

Fix. The capacitors sit lower, with their landings 1.3 um clear of the
bottom plates.
