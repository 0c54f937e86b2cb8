..
   ==========================================================================
   startup_release_relaxation.rst
   Start-up relaxing at release at ff_hot
   ==========================================================================

Start-up relaxing at release at ff_hot
======================================

Cause. At release the copy of M1 was switched off, but the gate of its NMOS
copies decayed only through their diode. At ff_hot the remaining copy
current pulled OK low against its small pull-up, the overload pull-up took
VG to VDD and the core fell back towards zero current. VX dropped, the
start-up engaged again, and the cycle repeated every 9 µs, so VREF never
settled (scratch wake transient of the schematic).

Fix. The copy gate is shorted to VSS whenever the start-up is idle, like
the other mirror gates of the clamp. The wake bench at ff_hot then settles
in 6.7 µs (schematic).
