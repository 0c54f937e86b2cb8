..
   ==========================================================================
   fault_patch_fuzz.rst
   Planted fault patch gone stale
   ==========================================================================

Planted fault patch gone stale
==============================

Cause. The R1 fault patch was written before the taps moved from R2a 18
and R2b 26 units to 17 and 27. Its context then matched only with fuzz, so
it could have landed on the wrong lines after a later change.

Fix. The patch was written again against the current core, and a project
test applies every planted patch to the tree as a dry run with no fuzz.
