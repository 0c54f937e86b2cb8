..
   ==========================================================================
   layout_ring_side_list.rst
   Start-up well ring drawn without metal
   ==========================================================================

Start-up well ring drawn without metal
======================================

Cause. The layout script's ring procedure takes the sides that get metal1
as a Tcl list and tests each side with the ``in`` operator. The first
drawing of the start-up's PMOS well passed the sides as the single word
``lb``, which is no list of ``l`` and ``b``, so the ring got no metal1 at
all. The well tap and the bias units' sources, wired down to where the
ring's metal should have been, were left on nets of their own, and LVS
found 26 PMOS bodies and four sources off VDD.

Fix. The sides are passed as a list. The ring then had metal on two
sides that meet, which the note on the start-up ring corner describes.
