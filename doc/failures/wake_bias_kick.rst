..
   ==========================================================================
   wake_bias_kick.rst
   READY with VREF off at ss_cold
   ==========================================================================

READY with VREF off at ss_cold
==============================

Cause. With the first cut of the amplifier and bias, the wake bench at
ss_cold found VREF 27% to 55% away from its final value at READY's rising
edge (wake bench, schematic). The start-up of cascode_bias pulled VBP to
about 0.1 V for up to 1 µs after EN rose. The amplifier then sank 22 to
32 µA from VG and took it to 0 V, and afterwards sourced only 0.2 to 0.5 µA
into the 8 pF on VG, so VREF stayed high until about 35 µs. An ideal
stand-in amplifier in the same deck settled in time, which placed the fault
in the amplifier and bias.

Fix. The amplifier and bias were revised in the same change that raised the
loop bandwidth (output copies at three times the loads, buffered clamps,
longer enable gates). The wake
bench then gave 0.026% at READY at ss_cold (schematic). Which of these
changes removed the failure was not isolated.
