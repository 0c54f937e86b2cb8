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
with the circuits of commit 1319bb1 (the replica-clamped start-up and the
bias kick that ends on VCN). Note that ff_hot at 1.62 V and the crossing
ff_hot_1v62 are the same operating point, and the two runs agree.

2 Result
--------

The run fails its 50 mV rule at two points, both in the start-up. Every
device of the core, the amplifier and the bias keeps at least 72 mV at
every point. Table 1 gives the worst judged device of each point, as the
summary prints it.

.. list-table:: Table 1. Worst judged device at each point (schematic)
   :header-rows: 1

   * - Point
     - Process, supply, temperature, R and C
     - Worst judged device
     - VDS − VDSsat
     - VREF
   * - tt
     - tt, 1.8 V, 27 °C, typical
     - startup OK switch (xmokc)
     - −745 mV, miss
     - 602.97 mV
   * - ss_cold at 1.57 V
     - ss, 1.57 V, −40 °C, high
     - startup clamp reference stack (xmrfs3)
     - 36.1 mV, miss
     - 602.31 mV
   * - ss_lowrc_cold
     - ss, 1.62 V, −40 °C, low
     - startup clamp reference stack (xmrfs3)
     - 66.1 mV
     - 601.83 mV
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

xmokc is the switch that holds the start-up's OK node at VDD after
release. In this operating point it carries 644 nA with 23 mV across it, so
the bench judges it as a device rather than a closed switch (under 20 mV).
A rerun of the same deck by hand put 6 mV across it, so the operating point
of the released start-up is not unique. Where the 644 nA goes was not
found. xmrfs3 is the last unit of the bias stack that feeds the clamp
reference. After release SENSE lifts SHIFT, and at ss_cold with 1.57 V the
stack keeps 36 mV. The reference is not used once released, so a stack
in triode there does not move VREF, but the rule is not met. Both stand in
signoff/pending as headroom_startup.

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
     - 461
     - 84
     - 36
     - 439
     - 66
     - 813
     - 458
     - 843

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
