..
   ==========================================================================
   headroom.rst
   Operating-point headroom record at every corner and crossing
   ==========================================================================

Headroom record
===============

1 Run
-----

``make headroom`` runs the headroom bench (benches/headroom.py) through the
sign-off command on the schematic with code 1000 and EN high, and prints
VDS − VDSsat of every transistor of the macro. It covers nine operating
points: the three corners tt, ss_cold and ff_hot, ss_cold at 1.57 V (the
slow corner less 50 mV of ripple), ff_hot at 1.62 V, and the four crossing
corners of benches/recorded.toml. A device with under 20 mV across it (a
closed switch), with under 1 nA (off), or inside a series stack that acts
as one long transistor is listed but not judged. The target then
summarises the worst judged device of each point and fails if any keeps
under 50 mV.

Every figure below comes from one ``make headroom`` run on the schematic,
with the circuits of commit e7e8564 (the start-up's clamp reference with
low-VT shift and copy units). Note that ff_hot at 1.62 V and the crossing
ff_hot_1v62 are the same operating point, and the two runs agree.

2 Result
--------

The run meets its 50 mV rule at every point. The worst judged device keeps
72.0 mV, the amplifier's PMOS output mirror at the low-resistor cold
crossing. Table 1 gives the worst judged device of each point, as the
summary prints it.

.. list-table:: Table 1. Worst judged device at each point (schematic)
   :header-rows: 1

   * - Point
     - Process, supply, temperature, R and C
     - Worst judged device
     - VDS − VDSsat
     - VREF
   * - ss_lowrc_cold
     - ss, 1.62 V, −40 °C, low
     - error_amp PMOS output mirror (xmm21)
     - 72.0 mV
     - 601.83 mV
   * - ss_cold at 1.57 V
     - ss, 1.57 V, −40 °C, high
     - error_amp PMOS output mirror (xmm21)
     - 77.4 mV
     - 602.31 mV
   * - ss_cold
     - ss, 1.62 V, −40 °C, high
     - error_amp PMOS output mirror (xmm21)
     - 80.0 mV
     - 602.28 mV
   * - ff_highrc_hot
     - ff, 1.98 V, 85 °C, high
     - error_amp PMOS output cascode (xmk21)
     - 88.0 mV
     - 601.75 mV
   * - ss_cold_1v98
     - ss, 1.98 V, −40 °C, high
     - error_amp PMOS output mirror (xmm21)
     - 98.7 mV
     - 602.13 mV
   * - ff_hot
     - ff, 1.98 V, 85 °C, low
     - error_amp input pair (xmn1)
     - 111.9 mV
     - 601.32 mV
   * - ff_hot at 1.62 V, ff_hot_1v62
     - ff, 1.62 V, 85 °C, low
     - error_amp input pair (xmn1)
     - 114.3 mV
     - 601.42 mV
   * - tt
     - tt, 1.8 V, 27 °C, typical
     - error_amp NMOS copy (xmon1)
     - 119.9 mV
     - 602.97 mV

The start-up's OK switch (xmokc) now sits at 0 V across at every point, a
closed switch that is not judged. Its earlier 23 mV came from an operating
point that had not converged, which a tighter reltol in the deck removes
(see the failure note on the headroom operating point). xmrfs3, the last
unit of the bias stack that feeds the clamp reference, keeps 177 mV at
ss_cold with 1.57 V, against 36 mV before its shift and copy units became
low-VT.

Table 2 gives the worst margin of the groups that sit closest to their
limit, in mV, from the same run. The groups are named by their instances
in error_amp and bandgap_core.

.. list-table:: Table 2. VDS − VDSsat by device group in mV (schematic)
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ss_cold 1.57 V
     - ss_cold_1v98
     - ss_lowrc_cold
     - ff_hot
     - ff_hot 1.62 V
     - ff_highrc_hot
   * - amplifier PMOS output mirror (xmm11 to xmm22)
     - 122
     - 80
     - 77
     - 99
     - 72
     - 160
     - 140
     - 171
   * - amplifier PMOS output cascodes (xmk21 to xmk23)
     - 346
     - 604
     - 608
     - 581
     - 624
     - 116
     - 141
     - 88
   * - amplifier diode-side cascodes (xmk11 to xmk13)
     - 831
     - 1006
     - 1008
     - 988
     - 1018
     - 679
     - 699
     - 661
   * - amplifier NMOS copies (xmop, xmon)
     - 120
     - 94
     - 93
     - 103
     - 90
     - 144
     - 135
     - 150
   * - amplifier input pair (xmp, xmn)
     - 368
     - 651
     - 652
     - 649
     - 650
     - 112
     - 114
     - 117
   * - amplifier tail (xmt)
     - 689
     - 232
     - 183
     - 588
     - 208
     - 1105
     - 749
     - 1141
   * - amplifier NMOS cascode under PD (xmcn)
     - 386
     - 185
     - 138
     - 529
     - 166
     - 578
     - 234
     - 606
   * - core mirrors M1, M2, M3
     - 147
     - 106
     - 104
     - 122
     - 90
     - 184
     - 168
     - 206
   * - core cascodes M1C, M2C, M3C
     - 671
     - 488
     - 440
     - 834
     - 474
     - 799
     - 453
     - 821
   * - start-up clamp reference stack (xmrfs3)
     - 594
     - 226
     - 177
     - 582
     - 208
     - 938
     - 582
     - 966

The margins follow the design. At the cold corners the core mirrors and
the amplifier's output mirror share what VC and VCP leave below VDD, and
the low-resistor cold crossing, with the highest currents, is the thinnest
point. At the hot corners VG sits closest to VDD, so the amplifier's PMOS
output cascodes and the input pair, whose drains sit on the degenerated
NMOS loads, are the thinnest. The tail keeps 183 mV at ss_cold and 1.57 V
with the taps at 0.89 of VEB. Between 127 and 129 devices are not judged at
each point: closed switches, off power-down clamps and enable logic, and
the inner members of the start-up's replica and reference stacks and the
bias pull-up stack.
