..
   ==========================================================================
   startup_copy_geometry.rst
   Start-up copies of M1 at the old mirror size
   ==========================================================================

Start-up copies of M1 at the old mirror size
============================================

Cause. The start-up schematic of helper_start (commit a528756) copies the
core's mirror M1 with four lvt PMOS of w = 5 µm and l = 8 µm, the size of
M1 before the core's mirrors were enlarged. The core's schematic now has
M1 fingers of w = 8 µm and l = 20 µm, so at the same VG the copies no
longer carry M1's current and the clamp holds VG at the wrong level. The
macro_vref bench at tt gave 239.46 mV on the schematic and 239.51 mV on
the extracted top cell, against 564 to 636 mV (signoff sim of a scratch
configuration that takes the start-up from that commit and the other
blocks from this branch).

Fix. The copies take M1's size, w = 8 µm and l = 20 µm. With only that
change in a scratch copy of the schematic, the same bench gave 602.65 mV
on the schematic and 602.18 mV on the extracted top cell, drawn with the
start-up's size variables copy_w and copy_l set to match. Both layouts
pass both rule decks and LVS at the same macro area.
