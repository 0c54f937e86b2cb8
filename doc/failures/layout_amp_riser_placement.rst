..
   ==========================================================================
   layout_amp_riser_placement.rst
   Amplifier risers placed after the pair rows only
   ==========================================================================

Amplifier risers placed after the pair rows only
================================================

Cause. The amplifier's sizes are variables at the top of its layout
procedure, so a trial build with other sizes (four pair fingers a side of
W = 12 um, three tail fingers, four load, cascode and mirror fingers a
group, two cascodes a side and five degeneration units) was checked
against a schematic written with the same sizes. The risers on the right
edge started just past the pair rows, which were then narrower than the
mirror row, and the layout script refused a mirror tap that ran into one
of them before anything was written.

Fix. The risers and the ports start past the widest of the NMOS, pair and
VDD well rows. The trial build then passes both rule decks and LVS, and
so does the amplifier as sized now.
