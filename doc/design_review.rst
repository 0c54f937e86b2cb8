..
   ==========================================================================
   design_review.rst
   Design review findings and their covering runs
   ==========================================================================

Teal-anchor design review
=========================

1 Findings
----------

The plan was reviewed before design work by passes that had only the
specification and the plan, and that reported only faults shown with a
failing case. A second reading of the plan later added DR8 and DR9. Table 1
lists every finding with its fix and the test or run that covers it. Where
the covering run is not built yet, the entry says so and the item stands in
the pending list of the sign-off configuration. The figures of the failing
cases are the review's own estimates, worked by calculation against the
kit's device models with no simulation.

.. list-table:: Table 1. Findings, fixes and covering runs
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With pfet_01v8 mirrors (threshold about −1.18 V at ss, −40 °C), VG
       sits at 0.24 V at 1.57 V, under what the NMOS pull-down needs.
     - fatal
     - Mirrors and cascodes in pfet_01v8_lvt, pair common mode set by
       R2b/R2 and checked at both ends.
     - ``make headroom`` (VDS − VDSsat of every device at ss_cold with
       1.57 V and ff_hot with 1.62 V, result in the headroom record), and
       every row at ss_cold and ff_hot.
   * - DR2
     - A start-up released on branch current lets go while the loop has no
       gain, and a short power-down that leaves VG half way can relax.
     - fatal
     - startup holds its pull-down until VX passes a low-current VEB
       replica biased from cascode_bias, and decides on VX, not VG.
     - wake bench (full power-down and a 300 ns power-down, both judged by
       ready_time and ready_accuracy), power_on at 1 µs and 100 µs ramps.
       The wake run with 30 mismatch samples at ss_cold is a later make
       target and stands in the pending list.
   * - DR3
     - Starting values from the low-power reverse bandgap design paper's device give about 148 ppm/°C and
       590 mV at code 1000 with the kit's pnp.
     - serious
     - Unit counts restarted from the kit's pnp model and fixed by a
       temperature sweep of the core.
     - tc bench (tc_box) and wake bench (vref_typical) at tt.
   * - DR4
     - One shorting switch per bit makes the carry step 0.90% and the range
       15·LSB − ΣRon, and no row measured either.
     - serious
     - A segment path and a bypass path per bit with equal switches, LSB of
       0.775%, range as the full-scale correction range.
     - trim bench (trim_step, trim_range, 30 samples at every corner) and
       the unit tests of the step and range arithmetic.
   * - DR5
     - With EN high at power-on the sequencer flops start at random and
       READY can rise with VREF near 0 V.
     - serious
     - The sequencer also clears on RST_N, low during power-on.
     - rst_n in the RTL and in the power_on bench (RST_N low during the
       ramp). The sequencer's random power-up test comes with its
       testbench and stands in the pending list.
   * - DR6
     - The wake-up split did not close (about 24 µs against 20 µs), and
       READY kept only 1.7 times the settling time.
     - serious
     - Unity-gain frequency of at least 170 kHz at 60°, start-up through
       most of the VG swing, no filter capacitor, SETTLE_CYCLES from the
       worst measured settling.
     - ready_time and ready_accuracy at every corner, the loop bench's
       phase margin. model_agreement comes with the model.
   * - DR7
     - With the taps wired the other way round the loop is positive and
       the core latches at a rail.
     - minor
     - INP is the Y-side tap and raises VG, stated beside the amplifier's
       instance in the analog top.
     - loop bench (phase margin) and the wake bench at every corner.
   * - DR8
     - No bench woke the macro again after it had run, so a bias start-up
       that needs time to re-arm could leave VREF at 0 V with READY high.
     - serious
     - cascode_bias's start-up senses the generator's own current. The wake
       bench wakes again after power-downs of 0.2, 1 and 10 µs.
     - wake bench, every wake judged by ready_time and ready_accuracy.
   * - DR9
     - At power-on the power_on row checked only the final VREF, so READY
       could rise while VREF was still far off.
     - serious
     - power_on releases RST_N at the ramp's end and measures VREF at
       READY's rising edge. SETTLE_CYCLES must cover power-on settling.
     - power_on bench, row power_on_ready_accuracy of the project's own
       configuration (within 1% of the final VREF, both ramps).

2 Review of the changed plan
----------------------------

After the first cut the plan was changed in its accuracy, headroom, wake-up,
mode, verification and layout sections, and one fresh pass given only the
specification and the changed plan hunted faults in the changes by reading
and calculation. Table 2 lists its findings.

.. list-table:: Table 2. Findings on the changed plan
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - Amplifier loads lengthened into strong inversion raise their
       gate-source voltage by 0.1 to 0.2 V and leave the input pair 0.01 V
       to −0.08 V from triode at ff_hot and 1.62 V.
     - serious
     - The NMOS loads and copies get their matching from area in weak or
       moderate inversion. A higher tap ratio may buy headroom where the
       tail keeps its margin at ss_cold.
     - ``make headroom`` (the pair's margin at ff_hot with 1.62 V and at
       the crossings, at least 50 mV) and psr_dc at every corner.
   * - DR11
     - Mirrors of 640 µm² put 10.6 pF or more on VG, so 1.4 µA in the
       amplifier gives a loop near 78 kHz, while the wake-up budget still
       assumed 250 µm² mirrors.
     - serious
     - One mirror area throughout, the amplifier may take up to 3 µA, and
       the unity-gain target is at least 100 kHz at 60°.
     - loop bench (phase margin and unity-gain frequency at every corner),
       ready_time, the wake bench's settling time, and vref_spread.
   * - DR12
     - An input pair sized for a 0.5 mV offset loads the taps with 1 to
       2 pF, and no split of 1.4 to 10 µA reached 170 kHz at 60°.
     - serious
     - The amplifier's target is 0.65 mV σ and the loop's 100 kHz, and the
       loop is re-sized with the larger devices.
     - loop bench at every corner, vref_spread (σ at most 1.5% over 30
       samples at every corner) and ``make trim200``.
   * - DR13
     - A start-up limit fed from the self-biased generator carries a PTAT
       current, so it allows about 715 mV at 85 °C and falls under the
       release point at −40 °C with high resistors.
     - serious
     - Any limit must lie between the release current and 1.1 times the
       final current at every corner and crossing with its own mismatch,
       or the start-up injects only a small current and the amplifier
       finishes the rise.
     - vref_peak at every corner, ``make crossings`` and
       ``make wake-mismatch`` (30 samples at ss_cold).
   * - DR14
     - With only the leaf blocks extracted, VG, the taps, VX, VC and VREF
       between the blocks carried no capacitance in any row, and 10 to
       16 fF more on VG raises the 100 kHz ripple by 5% to 10%.
     - serious
     - The models configuration lists the drawn top cell alone, so every
       row simulates the flat extraction of the whole macro.
     - every row of the models configuration on the extracted top cell,
       and DRC and LVS of the top in the drawn macro's configuration.

3 Review of the first cut
-------------------------

The first cut was measured at its review with decks of the review's own,
on the schematic. Table 3 lists what it found and what now covers each
finding.

.. list-table:: Table 3. Findings on the first cut
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR15
     - VREF at code 1000 spreads by 2.92% σ over 200 samples at tt. Eleven
       samples needed a code beyond the trim range and five stayed outside
       ±1.5% after trim (worst 2.86%), while the 30 samples of the trim
       row all passed.
     - fatal
     - Core mirrors of 640 µm² of lvt each (four fingers of W = 8 µm,
       L = 20 µm). In the amplifier an input pair of 600 µm² a side, NMOS
       loads and copies of 64 µm² each over three resistor units of source
       degeneration, and a standard-VT PMOS output mirror of 84 µm² a side,
       also degenerated. The taps moved to 0.886 of VEB (R2a 5, R2b 39
       units), which lowers the gain from tap offset to VREF to 6.8 mV per
       mV. The trim bench gave 1.01% to 1.04% σ over 30 samples at the
       three corners (schematic).
     - vref_spread (σ of the code-1000 VREF over 30 samples, at most 1.5%
       at every corner) and ``make trim200``, recorded in the recorded
       runs.
   * - DR16
     - On every wake VREF rose to 1.5 to 1.9 V and stayed above 606 mV for
       6 to 12 µs, because the start-up pulled VG to 0 V.
     - serious
     - The start-up clamps VG at a copy of M1 (M1's own geometry) until VX
       passes a low-current VEB replica and the copy shows branch current.
       The copy is compared with a reference of VEB over res_high_po, which
       tracks the release point, and the clamp sits at 0.53 to 0.86 of the
       final current. The bias kick is weaker and ends on VCN (DR20).
       The wake bench peaks at 603.0, 605.4 and 601.3 mV at tt, ss_cold
       and ff_hot (sign-off run of commit b9990cc, extracted macro).
     - vref_peak (every wake of the wake bench, now six with a 20 ns EN
       glitch) and vref_peak_power_on, at most 660 mV at every corner.
   * - DR17
     - The amplifier's PMOS output cascodes kept 11 mV of VDS − VDSsat at
       ff with high resistors and capacitors, 85 °C and 1.98 V.
     - serious
     - The amplifier's output mirror and cascodes and the VCP replica in
       cascode_bias are standard-VT, and RP is 10 units. The output
       cascodes keep at least 88 mV and the worst judged device 72 mV over
       the nine points of ``make headroom`` (schematic).
     - ``make headroom`` at the headroom points and the crossings, every
       judged device at least 50 mV.
   * - DR18
     - A 100 mV square at 100 kHz with 1 ns edges moved VREF by 0.998% at
       ss_cold, because VG follows VDD through CC only about 98% and the
       loop needs 1 to 2 µs to correct each edge.
     - serious
     - CC is two MIM plates, and the larger mirrors put about 8.4 pF of gate
       capacitance between VG and VDD, so VG follows VDD more closely after
       an edge. The ripple bench gave at most 0.56% at the three corners and
       0.57% at the crossings (schematic).
     - ripple_100k, at most 1% at every corner.
   * - DR19
     - The power-down current was 57 nA at ff_hot, 52 nA of it through the
       minimum-length PMOS of the core's enable inverter.
     - minor
     - The core's enable inverter and buffer use the long gates of the
       other blocks (pfet L = 1 µm, nfet L = 0.5 µm, W = 0.42 µm).
     - idd_off, taken from the wake transient, at most 20 nA at every
       corner.

4 Review of the changed start-up and amplifier
----------------------------------------------

The repairs of Table 3 changed the mirrors, the taps, the amplifier, the bias
kick and the start-up's topology. One fresh pass, given only the
specification and a description of those changes, hunted faults in them by
calculation and by small decks of its own with the kit's models (ideal
sources stood in for the amplifier's sink in those decks). Table 4 lists
what it found.

.. list-table:: Table 4. Findings on the changed start-up and amplifier
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR20
     - While the bias kick lasts, the amplifier can sink up to about
       100 µA from VG, which carries about 13 pF and falls at about
       7.5 V/µs. VREF then passes 660 mV after 30 ns at tt and ff_hot,
       faster than the start-up's overload detector can reverse VG.
     - serious
     - Fixed at the source. The kick's detector in cascode_bias senses
       VCN, which rises as soon as the generator's PMOS side conducts, in
       place of VBN, which RN delays by about 1 µs. The kick ends within
       about 0.2 µs, so VBP and the tail no longer run far past their
       final values. A second weak kick discharges VCP, which the
       generator's current alone slews in about 20 µs.
     - vref_peak and vref_peak_power_on at every corner, ``make
       crossings`` and ``make wake-mismatch``.
   * - DR21
     - An EN-low pulse shorter than a clock period can fall between two
       clock edges, so a sequencer that samples EN would keep READY high
       while VREF collapses and restarts.
     - serious
     - Already in the logic: the sequencer clears its synchroniser, count
       and READY asynchronously while EN or RST_N is low, so READY falls
       with EN.
     - the wake bench's sixth wake after a 20 ns EN glitch (ready_time and
       ready_accuracy), and the sequencer testbench's EN glitches, which
       come with the model.
   * - DR22
     - The start-up's copy of M1 is a fourth 640 µm² gate on VG, so VG
       carries about 13 pF, not 10.9 pF, and the unity-gain frequency
       falls by about a fifth.
     - minor
     - Counted, not removed: the loop bench takes the whole macro with the
       start-up released, and gave 94 to 111 kHz over the corners on the
       extracted macro. Isolating the copy's
       gate at release would restore the margin.
     - loop_phase_margin and the printed unity-gain frequency at every
       corner, and the settling time that sets SETTLE_CYCLES.

5 Review of the first release
-----------------------------

The signed-off first release was measured once more on its extracted macro,
with decks of the review's own, for faults that the sign-off run could not
see. Table 5 lists what it found. The findings DR23 to DR27 of the
architecture plan's review of the brown-out flag (Section 11) belong to
the second release and are entered with it.

.. list-table:: Table 5. Findings on the first release
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR28
     - The benches' adc_bridge had in_low = 0.6 V and in_high = 1.0 V, so
       Icarus saw an unknown level inside each clock edge and counted some
       edges twice. The sequencer alone, with EN rising at 5.005 µs, gave
       READY at 25.51, 19.51 and 18.51 µs for time steps of 50, 20 and
       5 ns, where the RTL gives 31.5 µs. The sign-off run of the first
       release had READY 25.003 µs after EN at tt, where the count allows
       no less than 26.2 µs, so ready_time and ready_accuracy were judged
       on a count that the RTL never makes.
     - serious
     - One include for every deck that runs the sequencer in d_cosim, with
       one threshold at half the supply. The wake and power_on post script
       fails unless READY rises within half a period after exactly
       SETTLE_CYCLES + 3 rising CLK edges from the last rise of RST_N and
       EN (failure note "Sequencer clock edges counted twice in d_cosim").
     - The count check in every wake of the wake bench and in power_on at
       every corner, with its tests (right count, a cycle early, a cycle
       late, no edge, a missing column, a garbled count), and a test that
       runs the sequencer alone through the same include at 50, 20 and
       5 ns steps.
   * - DR29
     - psr_10k was −65.3, −60.3 and −69.0 dB on the schematic at tt,
       ss_cold and ff_hot, and −49.2, −47.0 and −50.7 dB extracted. In
       copies of the extracted tt netlist, removing every wiring
       capacitance of the taps, VX, Y and the R1/R2 chains left −49.3 dB,
       while removing VG's 54 capacitances to nets other than VDD
       (129.8 fF) gave −63.9 dB. The largest were VSS 46.9 fF and VX
       12.1 fF (metal4 lanes 0.4 µm apart for 123 µm). The INN riser ran
       0.5 µm from the PD riser (6.5 fF), which INP did not see.
     - serious
     - VG's lane between two VDD shields and away from VX, VDD's tracks
       and risers beside VG's in the core, the start-up and the
       amplifier, the core's and the copies' wells under VG's tracks, and
       INP and INN between the tail and their own drains (failure note
       "VG's wiring capacitance on the supply-rejection path"). psr_10k
       reached −52.9, −50.3 and −54.6 dB extracted. VG's own routes
       inside the start-up and the amplifier still give it about 40 fF to
       VSS.
     - psr_10k_drawn (at most −55 dB at every corner on the extracted
       macro), in the pending list with these figures after three
       recorded attempts, and psr_10k, ripple_1m and ripple_100k.
   * - DR30
     - The comment beside xcvc claimed that VC settles with RC in about
       1.1 µs. VC follows a VDD edge only in part and settles with about
       9 µs.
     - minor
     - The comment now gives the figure measured on the schematic at tt:
       93% of a 50 mV, 1 ns VDD edge at once and within 1% after 9 µs.
       The tail of about 5.7 µs is shared by VBP and VCN, so the
       generator sets it, not the capacitor. The failure note on the
       bias's settling is corrected to match.
     - A scratch transient of the schematic at tt with a 50 mV, 1 ns
       step on VDD, recorded in the failure note on the bias's slow
       settling; the wake settling of every corner in the sign-off run.
   * - DR31
     - The loop's unity-gain frequency fell to 99.2 kHz at ss with high
       resistors and capacitors, 85 °C and 1.62 V, beside 94 kHz at
       ff_hot and 79 kHz at ff_highrc_hot, against the plan's 100 kHz.
     - minor
     - Three attempts on the schematic. More tail current within the
       3 µA budget reached 89 kHz at ff_highrc_hot, one copy finger kept
       the start-up from releasing, and switching the start-up's copy of
       M1 off VG after release met 105.6 kHz and 63.4° everywhere. The
       third is not drawn, because the second release's floor on VG keeps
       a replica of M1 on VG while EN is high.
     - The loop bench at every corner (phase margin at least 60° in the
       sign-off run), and the plan's figure in the pending list with the
       attempts (failure note "Loop unity-gain frequency under 100 kHz at
       the hot corners").
   * - DR32
     - The layout was one Tcl file of 2,500 lines for six cells, which a
       layout engineer would not keep.
     - minor
     - One file a cell in layout/, a short top file that sources them,
       places the blocks and wires the top, and layout/common.tcl with
       the procedures that the cells share. The split was made with no
       change of shape. make layout before and after gave .mag files and
       a LEF equal but for their time stamps, and a KLayout XOR of each
       cell's GDS, layer by layer on the flattened cell with its texts,
       found 0 differing shapes in all six cells (bandgap_core 26,642
       shapes, error_amp 14,093, cascode_bias 8,517, startup 10,758,
       trim_array 7,604, teal_anchor 67,797). VG's route was redrawn in
       the new files afterwards (DR29).
     - DRC, LVS and the LEF check of all six cells in the analog
       configuration's sign-off run.
   * - DR33
     - After EN low for 20 or 200 ns the model woke 38 to 71% early
       (model bench on 5f9fd17, extracted).
     - serious
     - VREF decays until DELAY_NS after EN, and TRIM_STEP and TAU_OFF_NS
       are fitted.
     - model_agreement_rewake.
   * - DR34
     - With RST_N and EN declared low, the clear had no edge and READY
       stayed unknown until the first CLK edge.
     - minor
     - READY is the settle flop gated with the clear.
     - sequencer_reset, its held-clear case.
   * - DR35
     - Table 4 gave VREF's fall as 0.42 µs. The pending ramp row hid an
       846 mV peak (power_on bench, 1 ms ramp, tt, extracted).
     - minor
     - Measured figure given, row says so.
     - Model bench's fall run, power_on bench.
