..
   ==========================================================================
   trim_singular_matrix.rst
   Trim run ended on a singular matrix that ngspice had recovered
   ==========================================================================

Trim run ended on a singular matrix that ngspice had recovered
==============================================================

Cause. ``make trim200`` ended in an error at samples 10 and 175. The trim
bench treated any "singular matrix" in ngspice's answer as fatal. In both
samples the message came at one point of the temperature sweep at 1.62 V,
where ngspice turns to gmin and source stepping, and the stepping then
completed. The sweeps were whole and smooth, so the samples had been
dropped for a point that had converged.

Fix. The bench now fails a sample on a singular matrix only when no
"stepping completed" follows it, or when source stepping fails. Every
other message it treated as fatal still is. Unit tests cover a recovered
point, an unrecovered one, a failed source stepping and a second singular
matrix after a recovery.
