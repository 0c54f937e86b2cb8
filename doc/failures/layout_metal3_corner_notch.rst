..
   ==========================================================================
   layout_metal3_corner_notch.rst
   Notches where top-cell metal3 turns a corner
   ==========================================================================

Notches where top-cell metal3 turns a corner
============================================

Cause. In the top cell the bias generator's ports and the trim pins leave
on a short horizontal metal3 stub and turn down a vertical metal3 wire.
Both were drawn by the script's wire procedure, which stops a wire at its
end points, so at each turn the outer corner lacked a square of half the
width. The kit's KLayout deck reported 24 and Magic's rules 12 metal3
width errors (m3.1, met3.1) at the inner edges of these steps.

Fix. A stub runs on past the turn by half the wire width, so each turn is
a clean square corner.
