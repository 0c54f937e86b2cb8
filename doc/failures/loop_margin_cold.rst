..
   ==========================================================================
   loop_margin_cold.rst
   Phase margin under 60° at the cold corners
   ==========================================================================

Phase margin under 60° at the cold corners
==========================================

Cause. The first amplifier sized for matching had 600 µm² of lvt a side
in its pair, NMOS loads and copies of 256 µm² each in weak inversion with
their sources on VSS, and a pfet_01v8 output mirror of 231 µm² a side. The
loop reached 60.2° at tt but only 56.1° at ss_cold and 54.9° at
ss_cold_1v98 (scratch loop runs of the schematic). Shrinking one group at a
time at ss_cold showed that the pair's load on the taps cost about 7°, the
DP and DN poles of the loads about 3° and the PD pole of the mirror about
5°.

Fix. Each NMOS load and copy group and each side of the PMOS mirror has
three resistor units (61.5 kΩ) in its source, with gm·R near 1. The
degeneration halves the offset of a given gate area, so the NMOS groups
shrank to 64 µm² and the mirror to 84 µm² a side for the same offset, and
their poles moved up by about two. The loop bench now gives 63.4° to 69.9°
with 104 to 178 kHz over the three corners and the four crossings
(schematic). The mirror's degeneration took 40 mV from its VDS, which left
48 mV at ss_lowrc_cold (scratch headroom run), so RP gained a unit.
