..
   ==========================================================================
   layout_stacked_via_area.rst
   Metal3 under the minimum area at stacked vias
   ==========================================================================

Metal3 under the minimum area at stacked vias
=============================================

Cause. The core's ports, the bias generator's VDD port and the trim
array's VDD port reach their metal4 lanes through a via2 and a via3 on
the same spot. The metal3 between them was only the 0.4 µm square pad of
the vias, 0.16 µm², and both rule decks reported the metal3 minimum area
of 0.24 µm² (m3.6, met3.6) at each of them. The first repair widened the
pad to the left at every port, which brought the bias generator's VDD pad
within 0.1 µm of the metal3 riser of VSS next to it (m3.2, met3.2).

Fix. The metal3 between the stacked vias reaches 0.3 µm further to one
side, to the left at the core and the trim array and to the right at the
bias generator, where the gap to the start-up is free.
