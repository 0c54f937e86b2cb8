..
   ==========================================================================
   flow_corner_slack.rst
   Flow report without a slack per corner
   ==========================================================================

Flow report without a slack per corner
======================================

Cause. With the slow and fast corners loaded together, the stock final
report of the ORFS flow gives one worst setup slack over both corners and no
hold slack at all. A first try to print each corner with
`report_worst_slack -corner` stopped with STA-0562, because OpenROAD's
report_worst_slack takes no corner.

Fix. flow/corner_slack.tcl runs as the final stage's POST_FINAL_REPORT_TCL
hook, after the parasitics are read. It takes the worst setup and hold path
of each corner from `find_timing_paths -corner` and writes them to
6_corner_slack.rpt. The flow bench reads that report and also checks its
worst setup slack against the stock report's.
