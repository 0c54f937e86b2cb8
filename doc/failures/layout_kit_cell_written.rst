..
   ==========================================================================
   layout_kit_cell_written.rst
   Kit pnp cell written back into the PDK
   ==========================================================================

Kit pnp cell written back into the PDK
======================================

Cause. A first trial of the layout script saved every cell in memory with
``writeall force``. That also wrote the kit's pnp cell, which Magic reads
from the PDK's own library, back over its file there. The rewritten file
held the same geometry, labels and properties as the cell in the kit's GDS
(compared after the run), but an edit of that cell would have changed the
kit for every user of the machine.

Fix. The script keeps a list of the cells that it makes and writes only
those, into build/layout. Kit cells are read and never written.
