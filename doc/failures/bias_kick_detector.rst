..
   ==========================================================================
   bias_kick_detector.rst
   Bias kick ended late, then VCP left behind
   ==========================================================================

Bias kick ended late, then VCP left behind
==========================================

Cause. The last open wake at ff_hot (1017 mV, extracted macro) was the
sixth wake of the wake bench, after the 20 ns EN glitch. The glitch
clears the generator, so the kick of cascode_bias fires again. Its
detector sensed VBN, which RN (3 MΩ) charges only about 1 µs after the
PMOS side conducts, and for that time the kick held VBP near 0.7 V, far
below its final 1.57 V. The amplifier's tail ran at a few hundred µA, its
well (tied to the tail) lifted both taps, VX rose to 0.6 V with no branch
current, and the start-up released early (schematic, 824 mV; extracted,
1017 mV).

Two other kicks were tried at the same time (wake bench, schematic, three
corners). A follower from SENSE into VBN bounded the kick by RS and met
the peak everywhere, but the detector held VBN at its own threshold, so the
generator crawled out of its zero state and ss_cold had not woken after
280 µs. A kick at RC's foot (VC) let RC bound the current, but VBP then
moved so slowly that the start-up's references were not settled when it
released, and every corner peaked at 1.27 to 1.61 V.

Fix. The detector's gate moved from VBN to VCN, the drain of xmpb, which
rises as soon as the generator's PMOS side carries current. The kick now
ends within about 0.2 µs, and the wake bench peaked at 601 to 613 mV at
the three corners (schematic).

The shorter kick left a second fault, found by the power_on bench on the
extracted macro at ss_cold with a 100 µs ramp (930 mV). VCP sits at VDD in
power-down and only xmnp, a copy of the generator's 30 nA, pulls it down,
so it slews at about 50 mV/µs and needed about 20 µs to reach its level.
Meanwhile the amplifier's PMOS cascodes were cut off, its diode node PD
sat at 0 V, and the amplifier could not raise VG while VDD rose. The long
kick of before had discharged VCP by the way. A second weak device
(xmkcp, the kick's own size) now pulls VCP down while SENSE is high, and
RP brings it back to its level within about 2 µs. The power_on bench then
peaked at 613 mV and the wake bench at 611 mV at ss_cold, with every wake
and power-on row met at the three corners (extracted macro).

With the shorter kick, the wake bench at ss_cold settles in 21.7 µs on the
extracted macro (12.6 µs before), over the plan's 20 µs. VC starts at VDD
after a power-down and reaches its level through RC, loaded by the core
cascodes' gates, with a time constant of several µs. Until then the
generator runs 10 to 15% low, VCP sits high, the amplifier's PMOS mirror
is short of VDS, and VREF overshoots by about 8 mV and relaxes with the
bias. A third weak device that pulled VC down during the kick settled
every corner within 4 to 10 µs (wake bench, schematic), but VC then
started far below its level, the core ran above its final current, and
the extracted macro peaked at 789 mV at ss_cold. The same device at half
the strength (L = 16 µm) still peaked at 651 mV at ss_cold on the
schematic, 9 mV from the limit before extraction. Neither was kept. A
smaller capacitor on VC later met the budget (failure note "Wake-up over
the settling budget while the bias settled").
