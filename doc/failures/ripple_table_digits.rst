..
   ==========================================================================
   ripple_table_digits.rst
   Ripple table one digit short of its window
   ==========================================================================

Ripple table one digit short of its window
==========================================

Cause. The ripple and 10 kHz benches were given fifteen digits in their
tables, as the wake bench had been. ngspice then printed the run's last time
point as 9.999999999999999e-05, just under the 100 µs end of the ripple
window, so the post script refused the window and the first clean-clone
sign-off run of this cut failed on both ripple rows.

Fix. The two benches keep ngspice's default digits, which print the last
point as 1e-04. The second clean-clone run passed both rows at every corner.
