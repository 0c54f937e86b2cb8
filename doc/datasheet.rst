..
   ==========================================================================
   datasheet.rst
   Teal-anchor 600 mV reference macro datasheet
   ==========================================================================

Teal-anchor 600 mV reference
============================

1 Description
-------------

Teal-anchor is a 600 mV current-mode reverse bandgap reference for the
column converters of an image-sensor chip, delivered as a hard macro on
SKY130. It runs from 1.62 to 1.98 V over −40 to 85 °C, takes 7.2 µA at
typical, and powers down to a few nA between frames. A 4-bit trim code sets
VREF per part. After trim VREF stays within ±1.5% of 600 mV over supply,
temperature, process and mismatch. A wake-up sequencer in SystemVerilog
raises READY once VREF has settled after EN rises.

Two cascoded PMOS mirror outputs feed a single pnp (Q2) and a resistor R1
over eight pnps (Q1), each node loaded by R2a + R2b to ground. An error
amplifier in subthreshold senses the R2a/R2b taps and drives the mirror gate
VG, which a capacitor holds to VDD above the loop's bandwidth. A third
mirror output copies the branch current into the trim array R3, so that
VREF = (R3/R2)·(VEB + (R2/R1)·VT·ln 8). A self-biased generator supplies
the cascode gates and the amplifier's bias. A start-up circuit clamps VG at
a copy of the mirror against a VEB/R reference after EN rises, and releases
once the pnp on the X side conducts.

Figure 1 shows the blocks.

::

        VDD ---+-----------------+-----------------+-------------+
               |                 |                 |             |
        +------+-------+   +-----+---------+  +----+------+  +---+--------+
 EN --->| cascode_bias |VC | bandgap_core  |VG| error_amp |  | startup    |
        | self-biased  +-->| M1 M2 M3 and  |<-+ symmetric |  | VG clamped |
        | generator    |   | cascodes, CC  |  | OTA       |  | at a copy  |
        | VBP VCP VCN  +-->| Q2 | R1+8xQ1  +->| INP INN   |  | of M1      |
        +--------------+   | R2a/R2b x2    |  +-----------+  +-----+------+
                           +------+--------+                       | VG
                                  | VREF
                           +------+--------+
         TRIM[3:0] ------->| trim_array R3 +-----> VREF (1 pF gate load)
                           +---------------+
         CLK, RST_N, EN -> wake_sequencer -----> READY

Every figure of this datasheet names the run that made it. Unless a table
says otherwise, it comes from the sign-off run of ``make check`` on a clean
clone of commit 2ae0637, whose circuits and layout are those of this
release. That run simulates the flat extraction of the whole drawn macro
(capacitance only, wiring between the blocks included).

2 Pins
------

Table 1 lists the pins. Logic pins swing between VSS and VDD.

.. list-table:: Table 1. Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V, shared with switching logic
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - 1 runs the macro, 0 powers it down
   * - TRIM[3:0]
     - input
     - trim code, 1000 nominal, 0000 gives the lowest VREF
   * - CLK
     - input
     - 1 MHz clock of the wake-up sequencer
   * - RST_N
     - input
     - chip reset, 0 during power-on, clears the sequencer
   * - VREF
     - output
     - 600 mV into a 1 pF gate load with no DC current
   * - READY
     - output
     - 1 once VREF is valid after EN rises, 0 at once when EN or RST_N falls

3 Recommended operating conditions
----------------------------------

Table 2 gives the conditions under which the characteristics of Section 4
hold.

.. list-table:: Table 2. Recommended operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - −40
     - 27
     - 85
     - °C
   * - VREF load, capacitive, no DC current
     -
     - 1
     -
     - pF
   * - CLK frequency
     -
     - 1
     -
     - MHz
   * - EN, TRIM and CLK edges
     -
     - 5
     -
     - ns
   * - VDD ripple at 10 kHz to 1 MHz, amplitude
     -
     -
     - 50
     - mV

4 Electrical characteristics
----------------------------

The corners are tt (1.8 V, 27 °C, typical devices), ss_cold (1.62 V,
−40 °C, slow devices, high resistors and capacitors) and ff_hot (1.98 V,
85 °C, fast devices, low resistors and capacitors). Table 3 gives the
characteristics at code 1000 unless a row names another code. The trimmed
rows take the worst of 30 mismatch samples at each corner, each trimmed at
27 °C and 1.8 V and then run over −40 to 85 °C and 1.62 to 1.98 V.

.. list-table:: Table 3. Electrical characteristics (sign-off run, extracted macro)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - VREF at code 1000 after wake-up
     - 603.0 mV
     - 602.3 mV
     - 601.3 mV
     - 591 to 609 mV at tt, 564 to 636 mV
   * - σ of VREF at code 1000, 30 samples
     - 1.21%
     - 1.24%
     - 1.18%
     - ≤ 1.5%
   * - VREF error after trim, worst of 30 samples
     - 0.83%
     - 0.83%
     - 0.81%
     - ≤ 1.5%
   * - Trim step, largest of 30 samples
     - 0.782%
     - 0.783%
     - 0.782%
     - ≤ 0.8%
   * - Trim range, smallest of 30 samples
     - 6.20%
     - 6.20%
     - 6.20%
     - ≥ 6%
   * - Temperature coefficient, box method, −40 to 85 °C
     - 18.8 ppm/°C
     - 18.3 ppm/°C
     - 20.4 ppm/°C
     - ≤ 60 ppm/°C
   * - Supply rejection at DC (.ac)
     - −70.8 dB
     - −63.7 dB
     - −77.2 dB
     - ≤ −50 dB
   * - Supply rejection at 10 kHz (.ac)
     - −52.9 dB
     - −50.3 dB
     - −54.6 dB
     - ≤ −30 dB
   * - Supply rejection at 10 kHz, 50 mV sine (transient)
     - −52.6 dB
     - −50.1 dB
     - −54.6 dB
     - ≤ −30 dB
   * - VREF deviation, 50 mV square at 1 MHz, 1 ns edges
     - 0.20%
     - 0.27%
     - 0.17%
     - ≤ 1%
   * - VREF deviation, 50 mV square at 100 kHz, 1 ns edges
     - 0.40%
     - 0.58%
     - 0.32%
     - ≤ 1%
   * - Supply current, running
     - 7.16 µA
     - 5.86 µA
     - 8.76 µA
     - ≤ 12 µA at tt
   * - Supply current, EN low
     - 1.5 nA
     - 1.0 nA
     - 6.0 nA
     - ≤ 20 nA
   * - EN to VREF inside its 1% band, worst of six wakes
     - 9.6 µs
     - 11.3 µs
     - 10.6 µs
     -
   * - EN to READY
     - 26.2 to 27.0 µs
     - 26.2 to 27.0 µs
     - 26.2 to 27.0 µs
     - ≤ 50 µs
   * - VREF at READY, from its final value
     - 0.0035%
     - 0.020%
     - 0.0044%
     - ≤ 1%
   * - Highest VREF after EN, every wake
     - 603.0 mV
     - 605.4 mV
     - 601.3 mV
     - ≤ 660 mV
   * - Highest VREF after a VDD ramp of 1 µs or 100 µs with EN high
     - 603.7 mV
     - 606.2 mV
     - 602.0 mV
     - ≤ 660 mV
   * - Loop phase margin
     - 71.3°
     - 68.4°
     - 73.5°
     - ≥ 45°
   * - Loop unity-gain frequency
     - 101 kHz
     - 111 kHz
     - 94 kHz
     -
   * - Output noise density at 1 kHz, estimate
     - 1.65 µV/√Hz
     - 1.68 µV/√Hz
     - 1.64 µV/√Hz
     -
   * - Output noise, 10 Hz to 100 kHz, estimate
     - 281 µV rms
     - 280 µV rms
     - 280 µV rms
     -

The wake bench wakes the macro six times: once from a full power-down,
then after power-downs of 0.3, 0.2, 1 and 10 µs and after a 20 ns EN
glitch. The noise rows are estimates from .noise on the extracted macro
(``make noise`` on commit 2ae0637, not part of the sign-off run), since ngspice's devices are silent in a transient. The
drawn macro measures 75,722 µm² (0.0757 mm²), by the analog configuration's
area figure.

Figure 2 shows VREF against temperature at the three corners, and Figure 3
the supply rejection against frequency. The rejection is poorest near
220 kHz (−26.0 dB at ss_cold, −29.6 dB at tt), just above the loop's
unity-gain frequency. The square-wave rows of Table 3 cover ripple there.

.. figure:: vref_temperature.png

   Figure 2. VREF against temperature at code 1000 (tc bench, sign-off run,
   extracted macro)

.. figure:: psr_frequency.png

   Figure 3. Supply rejection against frequency (psr bench, sign-off run,
   extracted macro)

Figure 4 shows VREF against the trim code for the 30 samples at tt, with
the specification's band for the untrimmed typical value shaded.

.. figure:: vref_trim_code.png

   Figure 4. VREF against trim code at 27 °C and 1.8 V, 30 mismatch samples
   at tt (trim bench, sign-off run, extracted macro)

5 Timing
--------

When EN rises, the bias starts, the start-up clamps VG and releases once the
pnps conduct, and the loop settles. The sequencer synchronises EN with two
flops and counts SETTLE_CYCLES = 24 cycles of CLK, then raises READY on the
27th rising edge of CLK after the last rise of EN and RST_N. The count is
1.5 times the worst settling time found (13.6 µs, ff with high resistors
and capacitors at 85 °C and 1.98 V, ``make crossings``), plus three
cycles for the synchroniser, so READY comes at least 12.6 µs after the
worst settling. The benches that run the sequencer in ngspice check every
READY edge against that count. Figure 5 shows the first wake of the
wake bench at the three corners.

.. figure:: wake_ready.png

   Figure 5. Wake-up from power-down with READY dotted (wake bench, sign-off
   run, extracted macro)

Table 4 gives the timing of the logic pins.

.. list-table:: Table 4. Timing of EN, READY, RST_N and TRIM
   :header-rows: 1

   * - Parameter
     - Value
     - Condition
   * - EN high to READY high
     - 26.2 to 27.0 µs (27th CLK edge)
     - 1 MHz CLK, every corner
   * - EN low to READY low
     - asynchronous, no clock edge needed
     - every corner
   * - EN low pulse that restarts the macro
     - any width, 20 ns tested
     - READY falls and counts again
   * - EN low to VREF falling
     - time constant 0.54 µs at tt, 0.51 to 0.57 µs over the corners
     - through R3 and the 1 pF load, with R3's own and the wiring's
       capacitance (TAU_OFF_NS of the model bench on commit 313cb49,
       extracted macro)
   * - RST_N low to READY low
     - asynchronous
     - RST_N holds the sequencer clear
   * - RST_N during power-on
     - low until VDD is up
     - READY stays low and known
   * - TRIM change
     - only while EN is low
     - a change while running is not characterised

READY is the sequencer's settle flop gated with RST_N and EN, so in
simulation it is low and known while either is low, also before any CLK
edge. The flops themselves clear on an edge of RST_N or EN in simulation,
or on a rising CLK edge while either is low, so a chip simulation that
declares RST_N low must let one CLK edge pass before releasing it, or
READY stays unknown after the release.

TRIM must change only while EN is low. A change while the macro runs moves
VREF by the new code's step and, by the plan's estimate, takes a few
microseconds to settle while READY stays high. No bench of this release
simulates it.

6 Model
-------

model/teal_anchor_model.sv is a real-number model of the macro for the
chip's simulations, with the same pins (VREF as a real) and the sequencer
inside. While EN is low, and for DELAY_NS after it rises, VREF decays
through R3 and the load with TAU_OFF_NS. It then rises at SLEW_V_PER_US
and settles with TAU_NS to its final value, which follows the trim code by
TRIM_STEP and the supply. A slow term with BIAS_ERROR and BIAS_TAU_NS adds
the bias's settling after a power-down. The model bench takes the
parameters at each corner from transistor simulations of the extracted
macro other than the one it is compared with (a wake-up at code 0000, a
10 nA step into VG and a fall of EN at code 1000), runs the model in
Icarus, and compares the time from EN to VREF entering its 1% band with
the transistors at code 1000, after a long power-down and after EN low
for 20 ns, 200 ns and 1 µs. Table 5 gives the parameters and the
agreement.

.. list-table:: Table 5. Model parameters and agreement (model bench on commit 313cb49, extracted macro)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - DELAY_NS
     - 2077
     - 3168
     - 1337
   * - SLEW_V_PER_US
     - 0.1018
     - 0.0959
     - 0.0800
   * - TAU_NS
     - 839
     - 667
     - 1019
   * - BIAS_ERROR
     - 0 (tail under 0.05%)
     - 0.52%
     - 0 (tail under 0.05%)
   * - BIAS_TAU_NS
     - not fitted
     - 5069
     - not fitted
   * - TRIM_STEP
     - 0.773%
     - 0.773%
     - 0.773%
   * - TAU_OFF_NS
     - 544
     - 571
     - 506
   * - EN to the 1% band, transistors
     - 9.58 µs
     - 11.14 µs
     - 10.50 µs
   * - EN to the 1% band, model
     - 9.38 µs
     - 10.17 µs
     - 10.49 µs
   * - Difference (model_agreement, ≤ 15%)
     - 2.1%
     - 8.7%
     - 0.1%
   * - EN to the 1% band after EN low for 20 ns, 200 ns, 1 µs, transistors
     - 8.48, 9.26, 9.32 µs
     - 9.09, 11.07, 11.07 µs
     - 10.10, 10.38, 10.48 µs
   * - The same, model
     - 9.26, 9.29, 9.36 µs
     - 10.14, 10.15, 10.16 µs
     - 9.96, 10.12, 10.41 µs
   * - Worst difference (model_agreement_rewake, ≤ 15%)
     - 9.2%
     - 11.6%
     - 2.5%

7 Layout
--------

The macro is drawn in Magic with the kit's own device generators, from
one Tcl file for each block's cell and one for the top. The nine pnps form a 3×3 array with
Q2 in the centre inside one guard ring, R1, R2a and R2b of both sides are
interdigitated in one array with dummies at both ends, the core mirrors
and their cascodes form one common-centroid row with dummies, and the
amplifier's input pair and loads are cross-coupled. VG's lane in the top
cell runs between two metal4 VDD shields, and VDD's tracks and risers run
beside VG's inside the blocks, so that VG's wiring couples to VDD rather
than to the substrate or to VX. Every cell passes the
kit's KLayout deck, Magic's full rules and LVS in the sign-off run of the
analog configuration. A LEF abstract, written by Magic from the drawn top
cell, gives the macro's size (557.6 µm by 135.8 µm), its pins (VDD and VSS
on metal5, the logic pins and VREF on metal3) and every other layer as an
obstruction. Figure 6 shows the drawn macro.

.. figure:: teal_anchor_layout.png

   Figure 6. The drawn macro, from left to right the bias generator, the
   start-up, the error amplifier, the core and the trim array (analog
   configuration's extraction)
