..
   ==========================================================================
   layout_ring_corner_contacts.rst
   Contacts crowded at a ring corner with two metal sides
   ==========================================================================

Contacts crowded at a ring corner with two metal sides
======================================================

Cause. The start-up's PMOS well ring was drawn with metal1 on its left and
lower sides, so that the well tap reached the VDD track on the left and
the bias units' sources came straight down to the lower side. Where the
two sides meet, the kit's ring procedure places the last contacts of both
sides closer than the contact spacing and leaves a metal1 sliver between
them. Both rule decks reported mcon spacing (ct.2, mcon.2) and metal1
width (m1.1, met1.1) at that corner.

Fix. The ring has metal1 on its lower side only. A metal2 track along
that side joins it to the VDD riser, which also carries the well's VDD to
the logic and mirror rows above.
