..
   ==========================================================================
   startup_mirror_bins.rst
   Start-up clamp at the wrong current
   ==========================================================================

Start-up clamp at the wrong current
===================================

Cause. The start-up's mirror ratios were first set by device width, such as
a pull-up of w = 6 µm against a diode of w = 1 µm, or a copy of w = 10 µm
against a diode of w = 20 µm. The kit's models are binned by width, so the
ratios were off by up to a factor of 2 (7.8 and 3.2 against a design value
of 6), and the short units added drain-induced barrier lowering at unequal
VDS. The clamp settled where the two gains balanced instead of where the
copy equals the target, at 1.07 times the final current at tt and 1.44
times at ss_cold against about 0.7 and 0.8 intended (scratch operating
points of the schematic).

Fix. Every ratio in the start-up is a count of identical units, repeated as
instances, and the gain units are L = 2 µm. The clamp then lands within a
few percent of the target at every corner.
