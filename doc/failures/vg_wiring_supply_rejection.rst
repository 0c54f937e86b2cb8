..
   ==========================================================================
   vg_wiring_supply_rejection.rst
   VG's wiring capacitance on the supply-rejection path
   ==========================================================================

VG's wiring capacitance on the supply-rejection path
====================================================

Cause. CC and the mirror gates hold VG to VDD, so that the mirrors keep
their gate-source voltage when VDD moves. Every femtofarad from VG to a net
that does not follow VDD splits that divider. The first drawn macro had
about 130 fF of such wiring on VG: 46.9 fF to VSS, mostly the fringe of
long VG wires over bare substrate inside the core, the start-up and the
amplifier, 12.1 fF to VX, whose metal4 lane ran 0.4 µm from VG's for
123 µm in the top cell, and the rest to the amplifier's ENB and PD and to
the start-up's replica and copy drains beside VG's tracks. psr_10k fell
from −65.3, −60.3 and −69.0 dB on the schematic to −49.2, −47.0 and
−50.7 dB extracted (tt, ss_cold, ff_hot). Copies of the extracted run
folders in which those capacitors were moved onto VDD gave −63.9 dB at tt
and −58.4 dB at ss_cold, so VG's wiring alone explains the loss. The INN
riser also ran 0.5 µm beside the amplifier's PD riser, which INP did not.

Fix. Six changes to the drawing, each measured with the psr bench on the
extracted macro (``signoff sim signoff/teal_anchor.toml psr --corner C``):

1. VG's lane in the top cell runs above the others, between two metal4
   VDD shields tied to the start-up's VDD riser, and VX's lane no longer
   lies beside it.
2. The core's PMOS well reaches up under its upper channel, and VDD's
   track lies directly below VG's.
3. VG takes the start-up's top track, beside VDD's and away from the
   replica and the copies' drains, over the copies' well.
4. In the amplifier's riser column INP and INN each lie between the tail
   and their own side's drain.
5. VDD's riser runs beside VG's in the amplifier, in place of ENB's.
6. A metal1 strip tied to VDD lies under the start-up's VG riser.

Table 1 gives psr_10k after each step.

.. list-table:: Table 1. psr_10k of the extracted macro after each step (dB)
   :header-rows: 1

   * - Drawing
     - tt
     - ss_cold
     - ff_hot
   * - First release
     - −49.2
     - −47.0
     - −50.7
   * - Step 1
     - −50.8
     - −48.5
     - −52.3
   * - Steps 1 and 2
     - −51.2
     - −49.0
     - −52.8
   * - Steps 1 to 3
     - −51.4
     - −49.1
     - −53.0
   * - Steps 1 to 4
     - −52.1
     - −49.7
     - −53.7
   * - Steps 1 to 5
     - −52.6
     - −50.1
     - −54.3
   * - Steps 1 to 6
     - −52.9
     - −50.3
     - −54.6

The same path sets the square-wave rows. In the sign-off run of commit
2ae0637 (extracted macro) ripple_1m fell from 0.24%, 0.32% and 0.21% to
0.20%, 0.27% and 0.17% at tt, ss_cold and ff_hot, and ripple_100k from
0.53%, 0.75% and 0.42% to 0.40%, 0.58% and 0.32%, against the sign-off
run of commit b9990cc. psr_dc did not move.

VG still carries about 97 fF to nets other than VDD, 40 fF of it to VSS.
Before the sixth step, cutting single wires out of copies of the flat
layout and extracting them again placed most of the 42 fF then left on
the start-up's VG riser and lower tracks (about 12 fF), its top track
(about 5 fF), the amplifier's VG riser and lower channel (about 7 fF), and
the core's VG track, gates and risers (about 10 fF, not traced further). Moving all of VG's capacitance to VSS onto VDD in a
copy of the ss_cold run folder gave −56.2 dB, and moving every one of
VG's capacitances to nets other than VDD gave −58.6 dB, so the row of
−55 dB at every corner needs about four fifths of the rest shielded,
which means VG's routes inside the start-up and the amplifier drawn
again over VDD. Two further tries were not kept: a metal3 plane tied to
VDD under the top cell's shields gained 0.1 dB, and VDD's track above
VG's in the core put the CC landing too close to the plates (capm.11).
The row stands in the pending list with these figures.
