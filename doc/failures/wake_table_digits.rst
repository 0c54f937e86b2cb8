..
   ==========================================================================
   wake_table_digits.rst
   Wake table with equal times
   ==========================================================================

Wake table with equal times
===========================

Cause. ngspice takes steps far below 1 ps at the EN edges, and wrdata
printed the table with the ten digits of the sign-off start-up file. Two
rows of the wake table at ss_cold then carried the same time, and the post
script, which requires a strictly rising time, failed the run.

Fix. The wake and power_on decks set sixteen digits before they write their
tables. The post script still fails on a time that does not rise.
