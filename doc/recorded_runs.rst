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

The crossings and the mismatch run were made on the circuits and layout of
commit 692ec68 (bias kick ended on VCN, VCP discharged during the kick),
which are those of this release, but with the first cut's SETTLE_CYCLES of
30. Their settling times and peaks do not depend on the count. READY came
31 to 33 µs after EN in those runs, and comes 43 to 45 µs after EN with
the count of 42 that they set (Section 5).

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

Every row was met at every crossing. No block stopped working or needed a
repair. Table 3 gives the worst figure of each row over the four crossings.
The trim rows there are taken on nominal devices (``--samples 0``), as
rows of benches/recorded.toml named crossing_trim_step, crossing_trim_range
and crossing_vref_trimmed.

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
     - −47.8 dB
     - ss_cold_1v98
   * - ripple_1m
     - ≤ 1%
     - 0.36%
     - ss_lowrc_cold
   * - ripple_100k
     - ≤ 1%
     - 0.68%
     - ss_lowrc_cold
   * - loop_phase_margin
     - ≥ 45°
     - 67.3°
     - ss_cold_1v98
   * - ready_accuracy
     - ≤ 1%
     - 0.072%
     - ss_cold_1v98
   * - vref_peak
     - ≤ 660 mV
     - 607.4 mV
     - ss_lowrc_cold
   * - vref_peak_power_on
     - ≤ 660 mV
     - 612.1 mV
     - ss_lowrc_cold, 100 µs ramp
   * - power_on_ready_accuracy
     - ≤ 1%
     - 0.065%
     - ss_cold_1v98, 1 µs ramp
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
134 kHz (ss_lowrc_cold), and the worst settling time of a wake was
16.2 µs (ff_highrc_hot).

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
     - 25.6 µs (sample 25)
     - 4.9 µs
   * - VREF at READY, from its final value
     - 0.0009%
     - 0.30% (sample 25)
     - 0.071%
   * - highest VREF after EN
     - 598.6 mV
     - 625.1 mV (sample 22)
     - 7.2 mV
   * - VREF at code 1000
     - 593.9 mV
     - 614.1 mV
     - 5.6 mV

Every sample met ready_time, ready_accuracy and vref_peak. The plan's
settling budget of 20 µs was missed: 123 of the 176 wakes that left their
band settled later than 20 µs, and the worst took 25.6 µs. The cause is
the slow settling of the bias after a power-down (failure note "Bias kick
ended late, then VCP left behind"), which mismatch of the amplifier's PMOS
mirror makes longer. The row wake_mismatch_settle of benches/recorded.toml stays missed,
and the miss stands in signoff/pending as settle_budget.

4 Trim with 200 samples
-----------------------

The trim bench ran 200 mismatch samples at tt on the schematic. Two of them
(samples 10 and 175) stopped in ngspice with a singular matrix at the
emitter of a Q1 pnp (xq12) during the code search, so the run and its
summary (benches/trim_record.py) ended in an error, and the row figures of
the sign-off command were not given. Table 5 gives the figures of the 198
samples that ran, taken from their logs by hand. The two failed samples are
not counted and stand in signoff/pending.

.. list-table:: Table 5. Trim bench, 198 of 200 samples at tt (make trim200, schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - σ of VREF at code 1000, in % of 600 mV
     - 1.21%
   * - VREF at code 1000, least and greatest
     - 97.2% and 103.3% of 600 mV
   * - worst VREF error after trim, −40 to 85 °C, 1.62 to 1.98 V
     - 0.84%
   * - samples outside ±1.5% after trim
     - 0
   * - samples on an end code (0000 or 1111)
     - 0 (codes 0100 to 1100 were chosen)

5 Settle count
--------------

SETTLE_CYCLES is 1.5 times the worst settling time in 1 µs clock cycles,
plus three cycles for the synchroniser. The worst settling over the
corners (21.8 µs, sign-off run at ss_cold), the crossings (16.2 µs), the
mismatch run (25.6 µs) and the extracted macro is 25.6 µs, so the count is
ceil(1.5 × 25.6) + 3 = 42. READY then rises 43 to 45 µs after EN (wake
bench, extracted macro), within the plan's 46 µs and the specification's
50 µs.
