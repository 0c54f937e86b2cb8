..
   ==========================================================================
   layout_snake_implant_notches.rst
   Resistor implant notches between snake units
   ==========================================================================

Resistor implant notches between snake units
============================================

Cause. The bias generator's res_high_po units are 250 um long, too long
for the core's height, so each is drawn as a snake of two fingers. The
first drawing placed every unit as an instance of the kit generator's
cell. Magic writes the precision resistor implant (rpm) cell by cell, and
around the bends at the foot of the units its growth and closing steps
left slots and tabs between neighbours. The kit's KLayout deck reported
90 rpm width and 90 rpm spacing errors, two at every bend.

Fix. The layout script flattens each snake unit into the bias cell as it
places it. The implant is then generated over the whole array at once, as
for the kit's own multi-unit arrays, and both rule decks are clean. LVS
still finds one resistor a unit, 250.01 um long, because the fingers are
set for Magic's extraction, which counts a two-finger snake 4.03 um
shorter than its two fingers. The finger length is kept on the 10 nm
grid, since a length on an odd 5 nm step puts a jog in the bend that
Magic extracts 0.17 um longer.
