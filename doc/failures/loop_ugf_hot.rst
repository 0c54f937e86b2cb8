..
   ==========================================================================
   loop_ugf_hot.rst
   Loop unity-gain frequency under 100 kHz at the hot corners
   ==========================================================================

Loop unity-gain frequency under 100 kHz at the hot corners
==========================================================

Cause. The plan asks for a loop unity-gain frequency of at least 100 kHz
with at least 60° of phase margin at every corner and crossing. The
extracted macro gave 94 kHz at ff_hot and 79 kHz at ff_highrc_hot. The
amplifier's bias follows 1/R, while the mirrors' gm at a fixed branch
current falls as the temperature rises, so the loop is slowest with high
resistors at 85 °C. The start-up's copy of M1 (four 8/20 µm lvt fingers,
design review DR22) keeps its gates on VG after release and adds about
3.4 pF to the 11 pF of the mirrors, CC and the amplifier's output, although
the start-up needs it only until release. The 3.4 pF is from an AC run of
the four fingers alone with the drain at VDD, as it sits after release.

Table 1 gives the loop bench on the schematic before any change, at the
three corners, the four crossings and ss_highrc_hot_1v62 (ss, high
resistors and capacitors, 85 °C, 1.62 V). The last corner was defined in
a scratch configuration that includes benches/recorded.toml, and the
crossings were run as ``signoff sim benches/recorded.toml loop --corner
ff_highrc_hot --schematic -j 1``. The amplifier drew 2.63 µA at tt
(operating point of the schematic) and the wake bench gave idd_active of
7.16 µA.

.. list-table:: Table 1. Loop bench before the change, schematic
   :header-rows: 1

   * - Corner
     - UGF
     - Phase margin
     - DC loop gain
   * - tt
     - 104.8 kHz
     - 72.7°
     - 87.7 dB
   * - ss_cold
     - 115.6 kHz
     - 70.1°
     - 86.8 dB
   * - ff_hot
     - 97.1 kHz
     - 74.8°
     - 84.0 dB
   * - ss_cold_1v98
     - 123.1 kHz
     - 69.2°
     - 89.0 dB
   * - ff_hot_1v62
     - 94.1 kHz
     - 75.2°
     - 83.9 dB
   * - ss_lowrc_cold
     - 138.6 kHz
     - 72.2°
     - 85.7 dB
   * - ff_highrc_hot
     - 81.8 kHz
     - 73.2°
     - 83.2 dB
   * - ss_highrc_hot_1v62
     - 102.8 kHz
     - 69.9°
     - 87.3 dB

Attempts. Three changes were tried on the schematic.

1. The amplifier's tail went from 18 to 20 bias units (four fingers of
   10/8 µm), 1.48 µA at tt, which raised the amplifier to 2.93 µA and
   idd_active to 7.46 µA. The 3 µA budget allows no more than about 14%
   over the present 2.63 µA, and the loop gained only 9% to 11%, so
   ff_highrc_hot stayed at 89 kHz. The tail went back to 18 units.
2. The copy of M1 was cut to one finger, with its COPY diode cut to one
   1/2 µm device so that the copies downstream kept their ratios, and the
   tail stayed at 20 units. The loop met 100 kHz everywhere, but the wake
   bench failed at tt and ff_hot. The start-up never released, OK toggled
   about once a microsecond and VREF swung between 65 and 350 mV. The
   quarter current probably left the COPY node too slow for the clamp
   loop, which was not isolated further. The narrow diode would also have
   doubled its own threshold mismatch. This attempt was not committed.
3. The copy's gates (new net KGATE) reach VG through an lvt transmission
   gate only while HOLD is high, and an EN-gated pull-up clears KGATE to
   VDD in power-down. A first version pulled KGATE to VDD after release
   as well. That current leaked through the lvt PMOS switch into VG,
   about 5 nA, which cut the DC loop gain to 69.0 to 70.6 dB at the hot
   corners and moved VREF by −2.4 mV at ff_hot and −3.1 mV at
   ff_highrc_hot. KGATE therefore holds its level after release.

Table 2 gives the loop bench for each attempt, as unity-gain frequency
and phase margin (schematic, same runs as Table 1). Attempt 3 left the DC
loop gain within 0.1 dB of Table 1 at every corner. The current of
attempt 2 comes from the operating point, since its wake failed.

.. list-table:: Table 2. Loop bench of the attempts, schematic
   :header-rows: 1

   * - Corner
     - 1, tail of 20 units
     - 2, one copy finger
     - 3, copy switched off VG
   * - tt
     - 115.2 kHz, 71.2°
     - 139.1 kHz, 67.1°
     - 136.1 kHz, 67.2°
   * - ss_cold
     - 127.8 kHz, 68.3°
     - 152.5 kHz, 64.0°
     - 147.4 kHz, 64.4°
   * - ff_hot
     - 105.8 kHz, 73.6°
     - 128.8 kHz, 69.5°
     - 127.7 kHz, 69.3°
   * - ss_cold_1v98
     - 136.2 kHz, 67.3°
     - 162.1 kHz, 62.9°
     - 156.7 kHz, 63.4°
   * - ff_hot_1v62
     - 102.5 kHz, 74.0°
     - 124.9 kHz, 70.0°
     - 123.8 kHz, 69.8°
   * - ss_lowrc_cold
     - 153.3 kHz, 70.4°
     - 185.7 kHz, 66.0°
     - 180.6 kHz, 66.3°
   * - ff_highrc_hot
     - 89.1 kHz, 71.8°
     - 107.3 kHz, 67.7°
     - 105.6 kHz, 67.7°
   * - ss_highrc_hot_1v62
     - 112.7 kHz, 68.2°
     - 134.9 kHz, 63.5°
     - 131.6 kHz, 63.7°
   * - idd_active at tt
     - 7.46 µA
     - 7.46 µA
     - 7.16 µA

Outcome. Attempt 3 meets 100 kHz and 60° at every corner of Table 2 on
the schematic, with the amplifier's current unchanged, but it is not taken
into the product. The second release puts a floor on VG that must hold
whenever EN is high (architecture plan, Section 11.3), and a replica of M1
from the clamp's flat 1/R reference is its natural form, so the copy would
return to VG while the macro runs. The choice between that floor and a
switched copy belongs to the start-up's redesign for the second release,
and the loop's figure stays in the pending list with the three attempts
recorded here. The settling that the 100 kHz serves is met without it.

More tail current was not added on top of attempt 3, because a scratch
loop run of attempt 3 with 20 tail units left 61.0° at ss_cold_1v98. The
extraction costs 3% to 4% of the unity-gain frequency and 1.3° to 1.8° of
phase margin (Section 2 of the README against Table 1), so a drawn
attempt 3 can be expected near 102 kHz at ff_highrc_hot and 61.5° at
ss_cold_1v98. Both margins are thin.

Table 3 compares the other rows at the corners that attempt 3 could
move, before and after it (schematic, ``signoff sim
signoff/teal_anchor.toml BENCH --corner CORNER --schematic -j 1``, and
the crossings through the scratch configuration with ``--samples 0``).
The wake figures are the worst of the six wakes.

.. list-table:: Table 3. Other figures before and after attempt 3, schematic
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - psr_dc, psr_10k
     - tt
     - −70.8 dB, −65.3 dB
     - −70.8 dB, −65.0 dB
   * - psr_dc, psr_10k
     - ss_cold
     - −63.7 dB, −60.3 dB
     - −63.7 dB, −60.2 dB
   * - t_settle, wake
     - tt
     - 8.25 µs
     - 6.85 µs
   * - t_settle, wake
     - ff_highrc_hot
     - 12.57 µs
     - 10.65 µs
   * - vref_peak, wake
     - tt
     - 602.97 mV
     - 603.79 mV
   * - vref_peak, wake
     - ss_cold
     - 603.10 mV
     - 606.39 mV
   * - ready_accuracy
     - tt
     - 0.0035%
     - 0.0027%
   * - idd_active
     - tt
     - 7.16 µA
     - 7.16 µA
   * - ripple_100k
     - ss_cold
     - 0.150%
     - 0.176%
   * - ripple_1m
     - ss_cold
     - 0.091%
     - 0.111%
   * - vref_peak_power_on, 1 µs ramp
     - ss_cold
     - 603.17 mV
     - 604.94 mV
   * - vref_spread, 30 samples
     - tt
     - 1.01%
     - 1.00%
   * - model_agreement
     - tt
     - 0.89%
     - 1.29%

The wake bench at the four crossings and ss_highrc_hot_1v62 settled in
at most 10.65 µs (12.57 µs before), with every peak at or below
604.66 mV. A transient from the operating point with a 20 ns EN glitch
peaked at 606.6 mV at ss_cold and 603.1 mV at ff_highrc_hot. There KGATE
starts at the level that the operating point gives it after unlimited
time, 0.885 V against 1.50 V on VG at ff_highrc_hot.

The copy's 3.4 pF ran from VG to VDD, so VG now follows a supply edge
slightly less, and the 100 kHz ripple rose by 10% to 17% at tt, ss_cold
and ff_hot. The extracted 0.75% at ss_cold could therefore reach about
0.88%, inside the 1% limit but with less room.

In the trim bench sample 1 moved by 0.08% of VREF, far more than the
switch's leakage can explain. The three new devices appear to change the
mismatch draws, so the two spreads compare different draws of the same
statistics.

Drawing attempt 3 would move the gates of xmk1 to xmk4 in the startup
cell from VG to KGATE and add three devices: xmkgn (nfet_01v8_lvt,
4/0.5 µm, KGATE to VG, gate HOLD), xmkgp (pfet_01v8_lvt, 4/1 µm, KGATE to
VG, gate HOLDB) and xmkgu (pfet_01v8, 0.42/1 µm, KGATE to VDD, gate EN).
