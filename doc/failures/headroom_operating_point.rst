..
   ==========================================================================
   headroom_operating_point.rst
   Headroom deck stopped short of the start-up's operating point
   ==========================================================================

Headroom deck stopped short of the start-up's operating point
=============================================================

Cause. At tt the headroom bench judged the start-up's OK switch xmokc as
a device with 23 mV across it and 644 nA through it, a margin of
−745 mV, while a rerun of the same deck by hand put 6 mV across it. The
switch holds OK at VDD once the start-up has released, and no path takes
its current. The operating point had stopped at ngspice's default reltol
of 1e-3 with OK 6 mV above VDD, inside the tolerance on a node that
carries almost no current.

Fix. The headroom deck sets reltol to 1e-5. OK then sits at VDD, xmokc is
a closed switch at every point of ``make headroom``, and the other
devices' margins did not move. A nodeset that starts the latch in its
released state gave the same operating point.
