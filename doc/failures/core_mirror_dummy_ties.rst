..
   ==========================================================================
   core_mirror_dummy_ties.rst
   Mirror row dummies left unconnected
   ==========================================================================

Mirror row dummies left unconnected
===================================

Cause. In the first drawing of bandgap_core the metal1 that ties each end
dummy of the mirror row to VDD stopped 5 nm short of the dummy's drain
contact. The rectangle was sized from the gate contact outwards instead of
from the diffusion contact, which in a turned finger reaches exactly to the
edge of the diffusion. Both rule decks reported metal1 spacing at the four
corners, and LVS found two lvt PMOS more than the schematic, with gate and
drain on nets of their own.

Fix. The tie now runs from the outer gate contact 0.3 µm into the diffusion
contacts, so gate, drain and source of each dummy share VDD. LVS then drops
both dummies as shorted devices and matches 127 devices.
