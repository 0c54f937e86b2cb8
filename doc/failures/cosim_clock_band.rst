..
   ==========================================================================
   cosim_clock_band.rst
   Sequencer clock edges counted twice in d_cosim
   ==========================================================================

Sequencer clock edges counted twice in d_cosim
==============================================

Cause. The wake and power_on benches passed CLK, RST_N and EN to the
sequencer in Icarus through an adc_bridge with in_low = 0.6 V and
in_high = 1.0 V. Inside that band the bridge gives an unknown level, and
Verilog takes both 0 to X and X to 1 as a rising edge. Whenever ngspice
placed a time point inside a clock edge's band, the counter advanced twice
on that edge and READY rose early. The post script took READY's time as
it came and did not compare it with the RTL's count.

Fix. One include file, benches/sequencer_cosim.inc, now holds the bridges
and the d_cosim model for every deck, with a single threshold at half the
supply (in_low = in_high = vdd/2). The decks also write CLK and RST_N, and
EN in power_on. The post script reads SETTLE_CYCLES from the RTL and fails
the run unless READY rises within half a clock period after exactly
SETTLE_CYCLES + 3 rising CLK edges from the last rise of RST_N and EN. It
prints that count per wake as ready_cycles. A test runs the sequencer alone
through the same include at time steps of 50, 20 and 5 ns.

Table 1 gives READY with EN rising at 5.005 µs and a 1 MHz clock, with the
sequencer alone and 1 pF on each of its inputs. The RTL count puts READY
just after the 27th edge, at 31.50 µs.

.. list-table:: Table 1. READY of the sequencer alone
   :header-rows: 1

   * - Bridge
     - 50 ns step
     - 20 ns step
     - 5 ns step
   * - in_low 0.6 V, in_high 1.0 V
     - 18.506 µs (14 edges)
     - 18.505 µs (14 edges)
     - 18.506 µs (14 edges)
   * - in_low = in_high = 0.9 V
     - 31.506 µs (27 edges)
     - 31.507 µs (27 edges)
     - 31.507 µs (27 edges)

Table 2 gives READY after EN for the six wakes of the wake bench at tt on
the schematic (``signoff sim signoff/teal_anchor.toml wake --corner tt
--schematic``). Wakes 3 to 5 rose one edge early with the band. The
sign-off run at tt on the extracted macro had READY as early as 25.003 µs
after EN, two edges early.

.. list-table:: Table 2. EN to READY in the wake bench at tt, schematic
   :header-rows: 1

   * - Wake
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - With the band (µs)
     - 26.505
     - 26.204
     - 26.004
     - 26.004
     - 26.005
     - 26.984
   * - One threshold (µs)
     - 26.505
     - 26.204
     - 27.004
     - 27.005
     - 27.004
     - 26.984

With one threshold every wake counts 27 edges, and READY rises 26.2 to
27.0 µs after EN. The power_on bench at tt on the schematic gave 26.50 µs
from the RST_N release, with 27 edges, for both ramp times before and after
the change.
