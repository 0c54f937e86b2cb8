..
   ==========================================================================
   sweep_zero_state.rst
   Temperature sweep held in the zero-current state
   ==========================================================================

Temperature sweep held in the zero-current state
================================================

Cause. At low current both sides of the core balance with the pnps off, so
the core has a second DC solution with no current. With a fixed-bias
stand-in amplifier, in a scratch sweep of the schematic, the ss_cold sweep
stayed there from −40 to 15 °C. A ``.nodeset`` written on a subcircuit port name
was dropped with only a warning, so it did not help.

Fix. The tc bench sets nodes on the inner nets (``v(xdut.NET)``) near the
working state and prints the smallest branch current over the sweep, so a
sweep on the zero state cannot pass unnoticed. With the real start-up the
sweep finds the working state without the nodeset.
