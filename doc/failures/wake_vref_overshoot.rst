..
   ==========================================================================
   wake_vref_overshoot.rst
   VREF far above 600 mV on every wake
   ==========================================================================

VREF far above 600 mV on every wake
===================================

Cause. On every wake of the first cut VREF rose to 1.68 V at tt and stayed
above 606 mV for about 7 µs (wake bench, schematic). Two paths took VG to 0
V within 0.5 µs of EN. The start-up pull-down had no lower limit, and while
cascode_bias kicked VBP to about 0.1 V its feed ran far above its normal
current. With the start-up removed altogether, the error amplifier alone
did the same (scratch wake transient of the schematic at tt). The kick also
drives the tail of the input pair, whose well capacitance couples the rise
of TAIL into both taps. The X-side tap sits a few tens of mV higher, so the
amplifier sank about 100 µA from VG for 0.15 µs. It then sourced only 0.1
to 1 µA, so VG climbed back at about 0.13 V/µs while M3 drove R3 with
several times its final current.

Fix. The start-up now clamps VG at a replica of the mirror gate until VX
passes the VEB replica. A copy of M1 at VG is compared with a reference of
VEB over res_high_po, which tracks the release point, and a linear pull-
down and pull-up of gain 6 hold VG where the two currents are equal. That
is 0.53 to 0.86 of the final current from 85 °C to −40 °C and 1.2 to 1.35
times the release current (scratch operating points of the schematic at the
seven corners). The wake bench then peaks at 612 mV at tt, 623 mV at
ss_cold and 608 mV at ff_hot (schematic). The amplifier's sink during the
kick remains and is held by the overload pull-up of the start-up.
