..
   ==========================================================================
   sequencer_clear_without_edge.rst
   READY unknown under a clear held from time zero
   ==========================================================================

READY unknown under a clear held from time zero
===============================================

Cause. The sequencer's flops clear on the falling edge of
clear_n = RST_N & EN (``always_ff @(posedge clk or negedge clear_n)``).
Where RST_N and EN are low from their declarations, the clear has no edge,
so in simulation the flops and READY stayed unknown until the first rising
CLK edge took the clear branch. Silicon clears on the level, so the part
was not affected, but the chip's RTL simulations were. The reset test
drove RST_N low by a nonblocking assignment at time zero, which always
gave the clear an edge. A case that declares RST_N and EN low and samples
READY from 1 ns with the clock running found READY unknown for the first
500 ns, in 5 of 600 samples each in the model and in the RTL alone, at
each of the three model corners (reset test on commit 90e0146).

Fix. READY is the settle flop gated with the clear, so it is low and known
whenever RST_N or EN is low, without a clock edge, and it falls at once
with either. It still rises on the SETTLE_CYCLES + 3 = 27th clock edge
after the last rise of RST_N and EN. The reset test keeps the case, which
now finds no unknown sample.

The gate does not cover a clear that is held from time zero and released
before the first rising CLK edge. The flops then never see a clear in
simulation and READY stays unknown after the release (the RTL alone in
Icarus with the clear released at 300 ns, a scratch run not kept). A
chip simulation must let one CLK edge pass while RST_N is low, or drive
RST_N low with an edge.
