..
   ==========================================================================
   headroom_sign.rst
   Headroom bench rejected every PMOS
   ==========================================================================

Headroom bench rejected every PMOS
==================================

Cause. The first headroom bench expected the kit's PMOS to report VDS and
VDSsat as negative numbers and stopped with an error at both headroom
points. The kit's BSIM4 devices report both normalised to the device type,
so they are positive for a saturated PMOS as for an NMOS. A first fix also
judged devices that are meant to leave saturation (the inner members of
series stacks, off clamps), so the worst margin read −133 mV.

Fix. The bench compares magnitudes, fails on a negative VDSsat, and lists
but does not judge closed switches, off devices and inner stack members,
which it finds from the netlist. Its unit tests cover each case.
