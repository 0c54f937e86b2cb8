..
   ==========================================================================
   ripple_well_injection.rst
   1 MHz ripple through the input pair's well
   ==========================================================================

1 MHz ripple through the input pair's well
==========================================

Cause. Under the 1 MHz square ripple VREF moved by 1.02% at ss_cold
(ripple bench, schematic), against a limit of 1%. The error amplifier's
input pair had its well at VDD, so the ripple reached both taps through the
gate-to-well capacitance. The taps have unequal source impedances, so the
ripple arrived as a difference, and the amplifier drove it onto VG. The
bias resistor strings between VBP and VC and between VCPA and VCP also had
their body capacitance to VSS, so VBP, VC and VCP lagged the supply.

Fix. The input pair sits in its own well tied to TAIL, and the bias
resistor strings are drawn over a well at VDD. The taps moved from 0.59 to
0.61 of VEB (R2a 17 and R2b 27 units) to give back the pair's headroom at
ff_hot, where the body effect no longer lifts TAIL. The peak deviation fell
to 0.38%, 0.43% and 0.39% at tt, ss_cold and ff_hot (ripple bench,
schematic, with wire loads). The 10 kHz rejection lost about 4 dB and still
has more than 17 dB of margin.
