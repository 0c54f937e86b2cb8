..
   ==========================================================================
   recorded_runs.rst
   Crossings, wake-up mismatch and 200-sample trim records
   ==========================================================================

Recorded runs
=============

1 Runs
------

Three runs are too long for the sign-off run and are kept as make targets.
Each runs through the sign-off command, and its result is recorded here,
misses too. Table 1 lists them.

.. list-table:: Table 1. Recorded runs
   :header-rows: 1

   * - Target
     - Command inside the target
     - Netlist
   * - ``make crossings``
     - ``signoff sim benches/recorded.toml tc loop psr ripple wake power_on
       trim --corner ss_cold_1v98,ff_hot_1v62,ss_lowrc_cold,ff_highrc_hot
       --samples 0``
     - flat extraction of the drawn macro
   * - ``make wake-mismatch``
     - ``signoff sim benches/recorded.toml wake --corner ss_cold
       --samples 30``
     - flat extraction of the drawn macro
   * - ``make trim200``
     - ``signoff sim signoff/teal_anchor.toml trim --schematic --corner tt
       --samples 200``, then benches/trim_record.py
     - schematic

The crossings were made on commit 9e04675 and the mismatch run on commit
57cd887, which differ in documents and a comment of the RTL only, with the
sequencer's bridges at one threshold, READY checked against the RTL's edge
count, and VG's route shielded (failure notes "Sequencer clock edges
counted twice in d_cosim" and "VG's wiring capacitance on the
supply-rejection path"). The count of 24 was set from the runs on commit
3d19ec1 (Section 5), whose settling times these runs repeat.

2 Crossings
-----------

The four crossings are the corners of benches/recorded.toml. Table 2 gives
them.

.. list-table:: Table 2. Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - VDD
     - Temperature
     - R and C
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - −40 °C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 °C
     - low
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - −40 °C
     - low
   * - ff_highrc_hot
     - ff
     - 1.98 V
     - 85 °C
     - high

Every row of the specification and every earlier row of the project's
own was met at every crossing. The project's row psr_10k_drawn (at most
−55 dB on the extracted macro), which stands in the pending list, was
missed at all four, from −53.9 dB (ff_hot_1v62) to −51.5 dB
(ss_cold_1v98), so the target ends with the sign-off command's error
after its table. No block stopped working or needed a repair. Table 3
gives the worst figure of each row over the four crossings. The trim rows
there are taken on nominal devices (``--samples 0``), as rows of
benches/recorded.toml named crossing_trim_step, crossing_trim_range and
crossing_vref_trimmed.

.. list-table:: Table 3. Worst figure over the crossings (make crossings, extracted)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - tc_box
     - ≤ 60 ppm/°C
     - 19.7 ppm/°C
     - ff_highrc_hot
   * - psr_dc
     - ≤ −50 dB
     - −61.4 dB
     - ss_lowrc_cold
   * - psr_10k
     - ≤ −30 dB
     - −51.5 dB
     - ss_cold_1v98
   * - ripple_1m
     - ≤ 1%
     - 0.36%
     - ss_lowrc_cold
   * - ripple_100k
     - ≤ 1%
     - 0.62%
     - ss_lowrc_cold
   * - loop_phase_margin
     - ≥ 45°
     - 67.3°
     - ss_cold_1v98
   * - ready_time
     - ≤ 50 µs
     - 27.0 µs (27 clock edges after EN at every wake)
     - ss_lowrc_cold
   * - ready_accuracy
     - ≤ 1%
     - 0.0062%
     - ss_cold_1v98
   * - vref_peak
     - ≤ 660 mV
     - 604.0 mV
     - ss_lowrc_cold
   * - vref_peak_power_on
     - ≤ 660 mV
     - 603.7 mV
     - ss_lowrc_cold, 100 µs ramp
   * - power_on_ready_accuracy
     - ≤ 1%
     - 0.017%
     - ff_highrc_hot, 1 µs ramp
   * - psr_10k_drawn (pending)
     - ≤ −55 dB
     - −51.5 dB, missed at all four
     - ss_cold_1v98
   * - idd_off
     - ≤ 20 nA
     - 5.9 nA
     - ff_highrc_hot
   * - crossing_vref_trimmed
     - ≤ 1.5%
     - 0.54%
     - ff_highrc_hot
   * - crossing_trim_step
     - ≤ 0.8%
     - 0.777%
     - ss_lowrc_cold
   * - crossing_trim_range
     - ≥ 6%
     - 6.21%
     - ff_hot_1v62

The loop's unity-gain frequency ranged from 79 kHz (ff_highrc_hot) to
134 kHz (ss_lowrc_cold), with 91 kHz at ff_hot_1v62, and the worst
settling time of a wake was 13.6 µs (ff_highrc_hot). Against the runs on
commit 3d19ec1, the worst psr_10k rose from −47.8 to −51.5 dB, the worst
ripple_1m fell from 0.41% to 0.36% and the worst ripple_100k from 0.77%
to 0.62%.

3 Wake-up with mismatch
-----------------------

The wake bench ran 30 mismatch samples at ss_cold, each with its six wakes.
Table 4 gives the figures over all samples and wakes.

.. list-table:: Table 4. Wake bench, 30 samples at ss_cold (make wake-mismatch, extracted)
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - σ
   * - EN to VREF inside its 1% band
     - 8.4 µs
     - 12.2 µs (sample 15)
     - 0.87 µs
   * - VREF at READY, from its final value
     - 0.00002%
     - 0.041% (sample 5)
     - 0.010%
   * - EN to READY
     - 26.2 µs
     - 27.0 µs
     - 0.32 µs
   * - highest VREF after EN
     - 584.5 mV
     - 620.8 mV (sample 17)
     - 8.2 mV
   * - VREF at code 1000
     - 583.8 mV
     - 618.6 mV
     - 8.1 mV

Every sample met ready_time, ready_accuracy and vref_peak, READY rose on
the 27th clock edge after EN in all 180 wakes, and every wake settled
within the plan's 20 µs budget (row wake_mismatch_settle of
benches/recorded.toml). The first pass of this run, before VC's capacitor
was made smaller, settled in up to 25.6 µs (failure note "Wake-up over the
settling budget while the bias settled"). The highest VREF after EN is the
final VREF in samples that do not overshoot, so its least value follows the
spread at code 1000. That spread (σ 8.2 mV, 1.4% of 600 mV) is wider than in the first pass
before the start-up's clamp reference became low-VT (5.6 mV). The change
touched neither the core nor the amplifier. Mismatch values are drawn per
device instance as the netlist is read, so a change of device type is
expected to give the samples new draws, but this was not traced. The
200-sample trim run (Section 4) puts σ at 1.21% at tt.

4 Trim with 200 samples
-----------------------

The trim bench ran 200 mismatch samples at tt on the schematic, with the
circuits of commit e7e8564 except VC's capacitor, which was still 16 by
16 µm and takes no part in the bench's DC sweeps. Every sample finished, and the sign-off
command gave the rows trim_step, trim_range, vref_trimmed and vref_spread
over all 200, each met. In two samples (93 and 152) ngspice met a singular
matrix at one point of a temperature sweep and recovered by gmin stepping.
The bench keeps such a point, and fails a sample only when the stepping
does not complete (failure note "Trim run ended on a singular matrix that
ngspice had recovered"). Table 5 gives the summary of
benches/trim_record.py.

.. list-table:: Table 5. Trim bench, 200 samples at tt (make trim200, schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - σ of VREF at code 1000, in % of 600 mV
     - 1.21%
   * - VREF at code 1000, least and greatest
     - 97.2% and 103.3% of 600 mV
   * - worst VREF error after trim, −40 to 85 °C, 1.62 to 1.98 V
     - 0.89% (sample 102)
   * - samples outside ±1.5% after trim
     - 0
   * - samples on an end code (0000 or 1111)
     - 0 (codes 0100 to 1100 were chosen)

5 Settle count
--------------

SETTLE_CYCLES is 1.5 times the worst settling time in 1 µs clock cycles,
plus three cycles for the synchroniser. The worst settling over the
corners (11.3 µs, wake bench at ss_cold, extracted macro), the crossings
(13.6 µs at ff_highrc_hot) and the mismatch run (12.2 µs) is 13.6 µs, so the
count is ceil(1.5 × 13.6) + 3 = 24. The RTL raises READY on the
SETTLE_CYCLES + 3 = 27th rising clock edge after EN, because its
synchroniser takes two edges and its compare one, so the rule's three
synchroniser cycles are counted twice. READY then rises 26.2 to 27.0 µs
after EN (wake bench at every corner and crossing and in every mismatch
sample, extracted macro), 12.6 µs or more after the worst settling, within
the plan's 46 µs and the specification's 50 µs. Before the bridges had
one threshold, the benches counted some clock edges twice, and READY was
measured as early as 25.0 µs (failure note "Sequencer clock edges counted
twice in d_cosim").
