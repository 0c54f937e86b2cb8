..
   ==========================================================================
   layout_generator_units.rst
   Core resistor array drawn in the wrong units
   ==========================================================================

Core resistor array drawn in the wrong units
============================================

Cause. The first core resistor array of 98 units came out 49 µm wide instead
of 186 µm, with its heads run together, and Magic's full rules found
contact, poly spacing and local-interconnect errors in the generated cell.
The kit's device generators work in Magic's default units. The layout
script sets microns when it opens a cell. The trim array's devices were
made before any cell was open, but the core's array was made after the
trim array and the pnp array had been drawn, so in microns.

Fix. The script's device procedure sets Magic's default units while a
generator draws and puts the script's units back afterwards. The kit's
guard-ring procedure, which sizes its contacts from the box, runs in
internal units for the same reason.
