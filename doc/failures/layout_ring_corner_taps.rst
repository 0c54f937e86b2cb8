..
   ==========================================================================
   layout_ring_corner_taps.rst
   NMOS ring tied at its corners
   ==========================================================================

NMOS ring tied at its corners
=============================

Cause. The amplifier's NMOS row sits in a substrate ring with metal1 along
its left side, and the first drawing tied that side to the VSS tracks
above and below with taps starting at the ring's corners. The kit's ring
procedure stops the side's metal1 short of the corners, so the taps ended
just clear of it. Both rule decks reported metal1 spacing at the two
corners, and LVS found the NMOS bodies, the enable and clamp sources and
the far ends of the VSS resistor array on a net of their own instead of
VSS.

Fix. The taps start 0.5 um inside the ring side, where its metal1 runs.
