..
   ==========================================================================
   wake_measure.rst
   Wake figures from measures that can fail
   ==========================================================================

Wake figures from measures that can fail
========================================

Cause. The first wake bench found READY with ngspice measures. A READY
that never rises makes such a measure fail, and a failed measure in
ngspice keeps its old value, so a later wake could report an earlier
wake's figure.

Fix. The wake and power_on decks write their waveforms, and the bench's
post script takes every edge, final value, settling time and average from
them. A READY that never rises, or one that rises before RST_N releases,
fails the run with its reason.
