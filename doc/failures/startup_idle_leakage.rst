..
   ==========================================================================
   startup_idle_leakage.rst
   Start-up leakage in power-down
   ==========================================================================

Start-up leakage in power-down
==============================

Cause. The clamp's lvt mirror copies have a threshold of about 0.35 V at
ff_hot, and leak at zero gate-source voltage. In power-down the nodes held
at VDD (OK and PUSH) fed the floating common gate and source nodes of those
copies, and the copy into PULL, held at VSS, drained them. The start-up
drew about 3.9 nA in power-down at ff_hot against 0.45 nA for the first cut
(scratch operating points of the schematic).

Fix. The common gate TARGET is pulled to VDD when the start-up is idle, the
copy sources stay on VDD, and the copy into PULL passes a standard-VT
switch. The start-up's share fell to about 0.6 nA, and the wake bench gives
5.4 nA for the whole macro with EN low at ff_hot (schematic).
