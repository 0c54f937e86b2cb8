..
   ==========================================================================
   amp_cascode_lvt_headroom.rst
   Amplifier output cascode out of headroom at the fast hot crossing
   ==========================================================================

Amplifier output cascode out of headroom at the fast hot crossing
=================================================================

Cause. In the first cut the amplifier's PMOS output mirror, its cascodes
and the VCPA replica in cascode_bias were all pfet_01v8_lvt. The
diode-side cascodes (xmk11 to xmk13) then keep a VDS of about VSG − I·RP.
An lvt VSG at ff and 85 °C is only about 0.4 V, and I·RP took about 0.2 V
of it, so they kept 11 mV over VDSsat at ff_highrc_hot (ff, high resistors
and capacitors, 1.98 V) and 23 mV at ff_hot (headroom bench, schematic).

Fix. The mirror, its cascodes and the replica are pfet_01v8 (standard VT).
Its VSG of about 1.0 V at ff_hot leaves the diode-side cascodes more than
0.6 V, while the output side needs only the two saturation voltages below
VDD − VG. The higher VSG takes PD down to 0.34 V at ss_cold and 1.57 V,
where the NMOS cascode under it still keeps 138 mV of margin. RP grew from
8 to 10 units to give the mirror back the VDS that its source degeneration
took. `make headroom` now gives the output cascodes at least 88 mV at
every point (schematic).
