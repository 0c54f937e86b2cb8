..
   ==========================================================================
   headroom.rst
   Operating-point headroom record at the two headroom points
   ==========================================================================

Headroom record
===============

1 Run
-----

``make headroom`` runs the headroom bench (benches/headroom.py) through the
sign-off command at two operating points of the schematic with code 1000 and
EN high: ss_cold at 1.57 V (−40 °C, the slow corner less 50 mV of ripple) and
ff_hot at 1.62 V (85 °C, the fast corner's temperature at the lowest supply).
The bench prints VDS − VDSsat of every transistor of the macro. A device with
under 20 mV across it (a closed switch), with under 1 nA (off), or inside a
series stack that acts as one long transistor is listed but not judged. The
figures below are from that run, on the schematic, with the circuits of the
first cut including the 1 MHz ripple fix.

2 Result
--------

Every judged device is saturated at both points. Table 1 gives the worst
judged devices and the core's mirror path.

.. list-table:: Table 1. VDS − VDSsat at the two headroom points (schematic)
   :header-rows: 1

   * - Device
     - ss_cold, 1.57 V
     - ff_hot, 1.62 V
   * - worst judged device
     - 72 mV (error_amp PMOS output mirror, xmm11)
     - 41 mV (error_amp PMOS output cascode, xmk11)
   * - error_amp input pair (xmp1 to xmn8)
     - 488 mV
     - 54 mV
   * - error_amp tail (xmt1, xmt2)
     - 420 mV
     - more than 0.4 V
   * - core mirrors M1, M2, M3
     - 94 mV
     - 159 mV
   * - core cascodes M1C, M2C, M3C
     - 468 mV
     - 496 mV
   * - VREF
     - 602.18 mV
     - 600.97 mV

The margins that are thin lie where the plan put them. At ff_hot VG sits only
about 0.45 V below VDD, so the amplifier's PMOS output mirror and its cascode
share that headroom, and the taps at 0.61·VEB leave the input pair 54 mV above
the NMOS loads. At ss_cold the core mirrors keep 94 mV with VC from the
wide-swing generator. Not judged at ff_hot were 78 devices (closed switches,
off power-down clamps and enable logic, and the inner members of the start-up
replica, limiter and bias pull-up stacks).
