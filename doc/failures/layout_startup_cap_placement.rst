..
   ==========================================================================
   layout_startup_cap_placement.rst
   Amplifier placed past the start-up's cap
   ==========================================================================

Amplifier placed past the start-up's cap
========================================

Cause. The start-up's M1 copies were moved out of its column into a cap
over the open part of the amplifier, which the top cell mirrors so that
the open part lies next to the start-up. The top cell still placed the
amplifier one gap right of the start-up's bounding box, which now took in
the cap, so the amplifier and everything right of it moved about 40 µm to
the right. DRC and LVS passed, but the macro's area figure rose from
76158 µm² to 81734 µm².

Fix. The start-up procedure records where the amplifier's left edge must
lie, one gap right of its resistor string, and the top cell places the
amplifier there. The macro came back to 76158 µm², and to 75614 µm² once
the column was narrowed to the rows that stayed in it.
