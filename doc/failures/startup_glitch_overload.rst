..
   ==========================================================================
   startup_glitch_overload.rst
   Start-up clamp overpowered after an EN glitch
   ==========================================================================

Start-up clamp overpowered after an EN glitch
=============================================

Cause. A 20 ns low glitch on EN restarts cascode_bias, which kicks VBP
again, but VC rises only to about 1.4 V in that time and no longer holds
the cascodes off. At ff_hot_1v62 the amplifier's sink during the kick
overpowered the linear pull-up of the clamp, which delivers about 30 µA at
most by hand estimate, and took VG to 0.1 V. The comparator then saw VX
above the replica and released with VG at 0.66 V, so VREF reached 1.40 V
(scratch wake transient of the schematic). With 12 pF more on VG, ss_cold
gave 1.41 V in the same way.

Fix. A third comparison sets OK low once the copy of M1 exceeds 1.5 times
the target. OK turns on a wide pull-up on VG and blocks the release, so the
start-up holds until VG is back at the replica gate. The glitch wake then
peaks at 606 mV at ff_hot_1v62 and 602 mV at ss_cold with 12 pF added.
