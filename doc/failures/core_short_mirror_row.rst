..
   ==========================================================================
   core_short_mirror_row.rst
   Q1 emitters shorted to VDD with shorter mirror fingers
   ==========================================================================

Q1 emitters shorted to VDD with shorter mirror fingers
======================================================

Cause. The core's sizes are variables at the top of the layout procedure,
so a trial build with other sizes (two fingers of W = 6 µm and L = 16 µm a
mirror, R2a = 7 units, 20 µm capacitor plates) was checked against a
schematic generated with the same sizes. The upper channel sat just above
the mirror row, which shrank with L, while the pnp array beside it kept its
height. The VDD track then crossed the metal2 ring that joins the Q1
emitters, and LVS found Y1 on VDD. The same trial put the VDD landing of the
capacitor plates off their metal3, and moved the INN tap of the resistor
array under a VSS wire from the row, which the layout script's own check of
its vertical wires refused before anything was written.

Fix. The upper channel starts above both the mirror row and the pnp
array's metal2. The bottom plates get a metal3 strip up to the VDD track.
The array's tap and Y1 wires end on the lowest tracks of the lower channel,
below every wire that comes down from the row. The trial build then passes
both rule decks and LVS, and so does the core as sized now.
