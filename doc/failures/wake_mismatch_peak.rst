..
   ==========================================================================
   wake_mismatch_peak.rst
   VREF peak over 660 mV in the ss_cold mismatch run
   ==========================================================================

VREF peak over 660 mV in the ss_cold mismatch run
=================================================

Cause. The wake bench with 30 mismatch samples at ss_cold (`signoff sim
benches/recorded.toml wake --corner ss_cold --samples 30`, schematic) peaks
at 675.2 mV in sample 13, in each of its six wakes, against the 660 mV of
the row wake_mismatch_peak. The other 29 samples stay at or below 653.4 mV.
Two effects add up. The bench runs at code 1000 without trim, and the
amplifier's offset spreads the final VREF from 565 to 646 mV (σ 18.4 mV),
so sample 13 settles at 645.7 mV and leaves 2.2% for any overshoot. At
ss_cold every sample also overshoots its own final value by 1.4% to 6.3%
after the release, because VC settles with a time constant of about 8 µs.
While VC is high the cascode M3C, whose drain is VREF, passes more current
than M1C and M2C, which the loop regulates, so VREF runs high until VC has
settled.

Attempts. Three variants were run on samples 13 and 22 (the highest final
value and the largest overshoot), with the same draws for the core and the
amplifier:

- the start-up as committed: 675.2 mV and 6.3%,
- the clamp reference 10% higher: 683.5 mV and 8.6%,
- the clamp reference 16% lower: 665.1 mV and 3.7%, but the clamp then lies
  only 2% above the release current at ff_hot, so a sample could stay in
  the start-up for good, and the variant was dropped.

A later release at ss_cold lowers the overshoot, since VC is closer to its
final value by then, but the start-up has no further lever. The row closes
once the untrimmed spread is nearer its 1.5% target (error_amp) and VC
settles faster at ss_cold (cascode_bias). It stays open with 675.2 mV as
its best figure.
