..
   ==========================================================================
   layout_same_net_tap_spacing.rst
   Taps of the same net too close together
   ==========================================================================

Taps of the same net too close together
=======================================

Cause. In the bias generator the VDD taps of the turned mirror devices
come down to channel T1 0.38 um from the VDD taps that rise from the
enable and clamp row. The layout script refuses vertical runs of
different nets that come within the spacing rule, but let runs of one net
pass, so the two wires were left 0.12 um apart. Both rule decks reported
metal1 spacing at the two places.

Fix. Where two runs of the same net come closer than the rule, the script
fills the gap between them over the length they share.
