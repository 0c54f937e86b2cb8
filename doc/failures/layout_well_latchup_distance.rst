..
   ==========================================================================
   layout_well_latchup_distance.rst
   Latch-up distance in the amplifier's wells
   ==========================================================================

Latch-up distance in the amplifier's wells
==========================================

Cause. The amplifier's VDD well holds the tail, mirror and cascode rows
and is about 36 um tall, with well contacts only in its ring. The middle
of the mirror row lay more than 15 um from any n-tap, and so did the
lower part of the upper pair row in the pair's own well. Magic's full
rules reported the latch-up distance rule (LU.3) on both rows.

Fix. A strip of well contacts runs across each well between its rows,
under the channel there: between the tail and mirror rows in the VDD
well, and between the two pair rows in the TAIL well. The strips' n+
diffusion reaches 0.12 um past their end contacts, which Magic also
asked for (licon.7).
