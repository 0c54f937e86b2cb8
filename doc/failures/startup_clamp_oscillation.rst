..
   ==========================================================================
   startup_clamp_oscillation.rst
   Start-up clamp oscillating on VG
   ==========================================================================

Start-up clamp oscillating on VG
================================

Cause. The first replica clamp compared the copy of M1 with the target in
class B. The pull-down mirror had a gain of 20 and the pull-up a gain of
50, and each mirror's input diode carried no current at the balance point.
By hand estimate the loop around VG crossed unity near 10 to 30 MHz, close
to the poles of the mirror nodes, and the dead band left those nodes slow.
At ss_lowrc_cold, VG swung between 0.6 and 1.05 V with a period of about
0.1 µs for the whole hold, and released about 18 mV below its final value,
so VREF peaked at 669 mV after a 0.2 µs power-down (scratch wake transients
of the schematic).

Fix. Both diodes now carry half the target as a standing current (class
AB), both gains are 6 with L = 2 µm units, and by the same estimate the
loop crosses unity near 5 MHz with the mirror poles at 30 MHz or more. No
oscillation is seen at the seven corners, with 5 pF and 12 pF added on VG.
