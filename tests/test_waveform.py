#==============================================================================
# test_waveform.py
# Tests of the transient figures
#==============================================================================

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import waveform
from signals import clock, uneven_time, write_table


#------------------------------------------------------------------------------
# Tones
#------------------------------------------------------------------------------

class Tones(unittest.TestCase):

    def test_known_amplitude(self):
        time = uneven_time(400e-6, 8000)
        values = [0.6 + 1.5e-3 * math.sin(2 * math.pi * 10e3 * t + 0.7) for t in time]
        amplitude = waveform.tone_amplitude(time, values, 10e3, 160e-6, 360e-6)
        self.assertAlmostEqual(amplitude, 1.5e-3, delta=1.5e-5)

    def test_other_frequency_rejected(self):
        time = uneven_time(400e-6, 8000)
        values = [1e-3 * math.sin(2 * math.pi * 20e3 * t) for t in time]
        self.assertLess(waveform.tone_amplitude(time, values, 10e3, 160e-6, 360e-6), 2e-5)

    def test_rejection_of_known_ratio(self):
        self.assertAlmostEqual(waveform.rejection_db(1.58114e-3, 50e-3), -30.0, places=3)
        self.assertAlmostEqual(waveform.rejection_db(50e-3, 1.58114e-3), 30.0, places=3)

    def test_partial_period_fails(self):
        time = uneven_time(400e-6, 4000)
        values = [0.0 for _ in time]
        with self.assertRaises(waveform.MeasureError):
            waveform.tone_amplitude(time, values, 10e3, 160e-6, 345e-6)

    def test_no_tone_fails(self):
        with self.assertRaises(waveform.MeasureError):
            waveform.rejection_db(1e-3, 0.0)


#------------------------------------------------------------------------------
# Averages and deviation
#------------------------------------------------------------------------------

class Averages(unittest.TestCase):

    def test_mean_of_ramp(self):
        time = uneven_time(10e-6, 500)
        values = [2e5 * t for t in time]
        self.assertAlmostEqual(waveform.mean(time, values, 2e-6, 6e-6), 0.8, places=9)

    def test_peak_deviation_either_sign(self):
        time = [0, 1, 2, 3, 4, 5]
        low_first = [0.6, 0.6, 0.59, 0.604, 0.6, 0.6]
        high_first = [0.6, 0.6, 0.604, 0.59, 0.6, 0.6]
        for values in (low_first, high_first):
            self.assertAlmostEqual(waveform.peak_deviation(time, values, 0.6, 1, 4), 0.01, places=12)

    def test_window_outside_run_fails(self):
        with self.assertRaises(waveform.MeasureError):
            waveform.mean([0, 1, 2], [0, 0, 0], 1, 3)


#------------------------------------------------------------------------------
# Edges and settling
#------------------------------------------------------------------------------

class Edges(unittest.TestCase):

    def test_rising_and_falling_edges(self):
        time = [0, 1, 2, 3, 4]
        values = [0, 1, 1, 0, 0]
        self.assertEqual(waveform.crossings(time, values, 0.5, rising=True), [0.5])
        self.assertEqual(waveform.crossings(time, values, 0.5, rising=False), [2.5])

    def test_first_crossing_after(self):
        time = [0, 1, 2, 3, 4, 5]
        values = [0, 1, 0, 1, 0, 1]
        self.assertEqual(waveform.first_crossing(time, values, 0.5, True, 1.0), 2.5)
        self.assertIsNone(waveform.first_crossing(time, values, 0.5, True, 4.6))

    def test_settle_of_exponential(self):
        time = uneven_time(50e-6, 5000)
        tau = 3e-6
        values = [0.6 * (1 - math.exp(-t / tau)) for t in time]
        settled = waveform.settle_time(time, values, 0.6, 0.01, 0.0, 50e-6)
        self.assertAlmostEqual(settled, tau * math.log(100), delta=0.05e-6)

    def test_not_settled_fails(self):
        time = [0, 1, 2]
        with self.assertRaises(waveform.MeasureError):
            waveform.settle_time(time, [0, 0.3, 0.5], 0.6, 0.01, 0, 2)


#------------------------------------------------------------------------------
# Tables and benches
#------------------------------------------------------------------------------

class Benches(unittest.TestCase):

    def test_psr_tran_known_answer(self):
        time = uneven_time(360e-6, 20000)
        supply = [1.8 + 0.05 * math.sin(2 * math.pi * 10e3 * t) for t in time]
        vref = [0.6 + 0.05 * 10 ** (-40 / 20) * math.sin(2 * math.pi * 10e3 * t - 1.0) for t in time]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "psr_tran.txt", {"time": time, "v(vdd)": supply, "v(vref)": vref})
            figures = waveform.psr_tran_figures(folder)
        self.assertAlmostEqual(figures["psr_10k_db"], -40.0, delta=0.05)

    def test_ripple_known_answer(self):
        time = uneven_time(100e-6, 20000)
        supply = [1.8 if t < 60e-6 else 1.8 + (0.05 if (t - 60e-6) % 1e-6 < 0.5e-6 else -0.05) for t in time]
        vref = [0.6 if t < 70e-6 or t > 71e-6 else 0.603 for t in time]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "ripple.txt", {"time": time, "v(vdd)": supply, "v(vref)": vref})
            figures = waveform.ripple_figures(folder)
        self.assertAlmostEqual(figures["vref_dev_pct"], 0.5, delta=1e-6)
        self.assertAlmostEqual(figures["vref_quiet_mv"], 600.0, delta=1e-6)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(waveform.MeasureError):
                waveform.ripple_figures(folder)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "psr_tran.txt"
            path.write_text("time v(vdd) v(vref)\n0 1.8 0.6\n1e-6 nan 0.6\n2e-6 1.8\n")
            with self.assertRaises(waveform.MeasureError):
                waveform.psr_tran_figures(folder)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "ripple.txt", {"time": [0, 1, 2], "v(vdd)": [1.8, 1.8, 1.8]})
            with self.assertRaises(waveform.MeasureError):
                waveform.ripple_figures(folder)

    def test_command_fails_without_table(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "waveform.py"), "ripple"],
                                    env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


#------------------------------------------------------------------------------
# Sequencer count
#------------------------------------------------------------------------------

# Two synchroniser edges, SETTLE_CYCLES counting edges and the edge that sets READY
EDGES = waveform.settle_cycles() + 3


def edge_after(instant, count, period=1e-6, first=0.5e-6):
    """The count-th rising clock edge after the instant."""
    return first + period * (math.floor((instant - first) / period) + count)


class SettleCycles(unittest.TestCase):

    def parse(self, source):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wake_sequencer.sv"
            path.write_text(source)
            return waveform.settle_cycles(path)

    def test_known_default(self):
        source = "module m #(\n  parameter int SETTLE_CYCLES = 17\n) (input logic clk);\nendmodule\n"
        self.assertEqual(self.parse(source), 17)

    def test_commented_default_is_ignored(self):
        source = "// parameter int SETTLE_CYCLES = 30\nmodule m #(parameter int SETTLE_CYCLES = 17, parameter int W = 2) ();\n"
        self.assertEqual(self.parse(source), 17)

    def test_garbled_default_fails(self):
        for value in ("2x4", "24.5", "", "SETTLE", "24 + 1"):
            source = f"module m #(\n  parameter int SETTLE_CYCLES = {value}\n) ();\nendmodule\n"
            with self.assertRaises(waveform.MeasureError, msg=value):
                self.parse(source)

    def test_missing_or_doubled_default_fails(self):
        with self.assertRaises(waveform.MeasureError):
            self.parse("module m #(parameter int SETTLE = 24) ();\n")
        with self.assertRaises(waveform.MeasureError):
            self.parse("module m #(parameter int SETTLE_CYCLES = 24) ();\nmodule n #(parameter int SETTLE_CYCLES = 24) ();\n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(waveform.MeasureError):
                waveform.settle_cycles(Path(folder) / "wake_sequencer.sv")

    def test_benches_read_the_rtl(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "wake_sequencer.sv"
            garbled.write_text("module m #(parameter int SETTLE_CYCLES = 2x4) ();\n")
            write_table(folder, "wake.txt", wake_table([EDGES, EDGES], [10e-6]))
            write_table(folder, "power_on.txt", power_on_table(1e-6))
            with mock.patch.object(waveform, "RTL", garbled):
                with self.assertRaises(waveform.MeasureError):
                    waveform.wake_figures(folder)
                with self.assertRaises(waveform.MeasureError):
                    waveform.power_on_figures(folder)


class ReadyEdges(unittest.TestCase):

    def test_count_and_lag(self):
        edges = [0.5e-6 + step * 1e-6 for step in range(40)]
        rise = edges[EDGES - 1] + 0.1e-6
        self.assertEqual(waveform.ready_edges(edges, 0.2e-6, rise, EDGES - 3, "a wake"), EDGES)
        with self.assertRaises(waveform.MeasureError):
            waveform.ready_edges(edges, 0.2e-6, rise + 1e-6, EDGES - 3, "a wake")
        with self.assertRaises(waveform.MeasureError):
            waveform.ready_edges(edges, 0.2e-6, rise - 1e-6, EDGES - 3, "a wake")
        with self.assertRaises(waveform.MeasureError):
            waveform.ready_edges(edges, 0.2e-6, rise + 0.45e-6, EDGES - 3, "a wake")

    def test_edge_at_the_release_is_not_counted(self):
        edges = [0.5e-6 + step * 1e-6 for step in range(40)]
        rise = edges[EDGES] + 0.1e-6
        self.assertEqual(waveform.ready_edges(edges, edges[0], rise, EDGES - 3, "a wake"), EDGES)


#------------------------------------------------------------------------------
# Wake and power-on
#------------------------------------------------------------------------------

def wake_table(ready_edges, power_downs, tau=3e-6, settled=0.6, gap=50e-6,
               bumps=None, idle=None, lag=0.1e-6, resets=()):
    """EN, RST_N, CLK, READY and VREF of a macro that settles exponentially after EN.

    READY rises lag after the given count of rising edges of a 1 MHz clock,
    counted from EN's rise or from a later RST_N release in the same wake.
    resets gives the (fall, rise) instants of RST_N pulses. tau may be one
    value or one per wake. bumps gives, for each wake, a list of (delay,
    height) pulses of 1 us added to VREF. idle gives the supply current of
    each power-down that follows a wake, 1 nA by default.
    """
    taus = tau if isinstance(tau, list) else [tau] * len(ready_edges)
    bumps = bumps or [[] for _ in ready_edges]
    idle = idle or [1e-9] * len(power_downs)
    edges, instant = [], 5e-6
    for number, count in enumerate(ready_edges):
        edges.append((instant, instant + gap))
        instant += gap + (power_downs[number] if number < len(power_downs) else 0)
    ready_at = []
    for (rise, fall), count in zip(edges, ready_edges):
        release = max([rise] + [high for _, high in resets if rise <= high < fall])
        ready_at.append(edge_after(release, count) + lag)
    stop = edges[-1][1] + 0.5e-6
    time = [step * 50e-9 for step in range(int(stop / 50e-9) + 1)]
    en, rst_n, ready, vref, supply = [], [], [], [], []
    for t in time:
        reset = any(low <= t < high for low, high in resets)
        rst_n.append(0.0 if reset else 1.8)
        wake = next((index for index, (rise, fall) in enumerate(edges) if rise <= t < fall), None)
        if wake is None:
            after = [index for index, (rise, fall) in enumerate(edges) if fall <= t]
            en.append(0.0)
            ready.append(0.0)
            vref.append(0.0)
            supply.append(-idle[after[-1]] if after and after[-1] < len(idle) else -1e-9)
            continue
        rise = edges[wake][0]
        level = settled * (1 - math.exp(-(t - rise) / taus[wake]))
        for delay, height in bumps[wake]:
            if rise + delay <= t < rise + delay + 1e-6:
                level += height
        en.append(1.8)
        ready.append(1.8 if t >= ready_at[wake] and not reset else 0.0)
        vref.append(level)
        supply.append(-6e-6)
    return {"time": time, "v(vdd)": [1.8] * len(time), "v(en)": en, "v(ready)": ready,
            "v(vref)": vref, "i(vsupply)": supply, "v(rst_n)": rst_n,
            "v(clk)": clock(time, 1e-6, 0.5e-6, 1.8)}


def wake_figures_of(columns):
    with tempfile.TemporaryDirectory() as folder:
        write_table(folder, "wake.txt", columns)
        return waveform.wake_figures(folder)


class Wake(unittest.TestCase):

    def test_known_wakes(self):
        # EN rises at 5, 55.3 and 115.3 us, and the 27th edge after each is
        # at 31.5, 81.5 and 141.5 us.
        figures = wake_figures_of(wake_table([EDGES] * 3, [0.3e-6, 10e-6], tau=[3e-6, 6e-6, 3e-6]))
        self.assertEqual(len(figures["t_ready_us"]), 3)
        for measured, rise in zip(figures["t_ready_us"], [5.0, 55.3, 115.3]):
            self.assertAlmostEqual(measured, edge_after(rise * 1e-6, EDGES) * 1e6 + 0.1 - rise, delta=0.06)
        self.assertEqual(figures["ready_cycles"], [EDGES] * 3)

        # At 26.3 us the wake of 6 us tau is still 1.2% short of its mean
        # over 47 to 49 us
        final = 1 - 3 * (math.exp(-47 / 6) - math.exp(-49 / 6))
        expected = 100 * (final - 1 + math.exp(-figures["t_ready_us"][1] / 6)) / final
        self.assertAlmostEqual(figures["vref_at_ready_err_pct"][1], expected, delta=0.02)
        self.assertAlmostEqual(figures["vref_at_ready_err_pct"][0], 100 * math.exp(-figures["t_ready_us"][0] / 3),
                               delta=1e-3)
        self.assertAlmostEqual(figures["vref_mv"], 600.0, delta=0.01)
        self.assertAlmostEqual(figures["idd_ua"], 6.0, delta=1e-6)

    def test_ready_a_cycle_early_fails(self):
        for counts in ([EDGES - 1, EDGES], [EDGES, EDGES - 1]):
            with self.assertRaises(waveform.MeasureError, msg=str(counts)):
                wake_figures_of(wake_table(counts, [10e-6]))

    def test_ready_a_cycle_late_fails(self):
        for counts in ([EDGES + 1, EDGES], [EDGES, EDGES + 1]):
            with self.assertRaises(waveform.MeasureError, msg=str(counts)):
                wake_figures_of(wake_table(counts, [10e-6]))

    def test_ready_long_after_its_edge_fails(self):
        with self.assertRaises(waveform.MeasureError):
            wake_figures_of(wake_table([EDGES, EDGES], [10e-6], lag=0.6e-6))

    def test_count_from_the_later_release(self):
        # RST_N released 2.2 us after EN in wake 1, and 3 us before EN in
        # wake 2 while EN is still low
        resets = [(6e-6, 7.2e-6), (62e-6, 63e-6)]
        figures = wake_figures_of(wake_table([EDGES, EDGES], [11e-6], resets=resets))
        self.assertEqual(figures["ready_cycles"], [EDGES, EDGES])
        self.assertAlmostEqual(figures["t_ready_us"][0], 28.6, delta=0.06)
        self.assertAlmostEqual(figures["t_ready_us"][1], 26.6, delta=0.06)

    def test_count_from_en_with_reset_released_later_fails(self):
        columns = wake_table([EDGES, EDGES], [10e-6])
        columns["v(rst_n)"] = [0.0 if 6e-6 <= t < 7.2e-6 else 1.8 for t in columns["time"]]
        with self.assertRaises(waveform.MeasureError):
            wake_figures_of(columns)

    def test_settling_of_every_wake(self):
        figures = wake_figures_of(wake_table([EDGES] * 3, [0.3e-6, 10e-6], tau=[3e-6, 1e-6, 4e-6]))
        self.assertEqual(len(figures["t_settle_us"]), 3)
        for measured, tau in zip(figures["t_settle_us"], [3, 1, 4]):
            self.assertAlmostEqual(measured, tau * math.log(100), delta=0.06)

    def test_settling_counts_a_late_excursion(self):
        # A 1% band around 600 mV is 6 mV wide, so a 10 mV pulse at 20 us
        # holds the wake outside until 21 us.
        figures = wake_figures_of(wake_table([EDGES] * 2, [10e-6], tau=1e-6, bumps=[[], [(20e-6, 0.01)]]))
        self.assertAlmostEqual(figures["t_settle_us"][0], math.log(100), delta=0.06)
        self.assertAlmostEqual(figures["t_settle_us"][1], 21.0, delta=0.06)

    def test_peak_of_every_wake(self):
        bumps = [[(25e-6, 0.05)], [], [(20e-6, 0.012)]]
        figures = wake_figures_of(wake_table([EDGES] * 3, [0.3e-6, 10e-6], bumps=bumps))
        self.assertEqual(len(figures["vref_peak_mv"]), 3)
        for measured, expected in zip(figures["vref_peak_mv"], [650, 600, 612]):
            self.assertAlmostEqual(measured, expected, delta=1.0)

    def test_highest_of_two_pulses_either_order(self):
        for bumps in ([(20e-6, 0.05), (30e-6, 0.02)], [(20e-6, 0.02), (30e-6, 0.05)]):
            figures = wake_figures_of(wake_table([EDGES] * 2, [10e-6], bumps=[bumps, []]))
            self.assertAlmostEqual(figures["vref_peak_mv"][0], 650.0, delta=1.0)

    def test_idle_current_of_longest_power_down_either_order(self):
        for power_downs, idle in (([10e-6, 3e-6], [15e-9, 40e-9]), ([3e-6, 10e-6], [40e-9, 15e-9])):
            columns = wake_table([EDGES] * 3, power_downs, idle=idle)
            self.assertAlmostEqual(wake_figures_of(columns)["idd_off_na"], 15.0, delta=1e-3)

    def test_no_long_power_down_fails(self):
        columns = wake_table([EDGES] * 2, [1e-6])
        with self.assertRaises(waveform.MeasureError):
            wake_figures_of(columns)

    def test_ready_that_never_rises_fails(self):
        columns = wake_table([EDGES, 60], [10e-6])
        with self.assertRaises(waveform.MeasureError):
            wake_figures_of(columns)

    def test_missing_current_fails(self):
        columns = wake_table([EDGES] * 2, [10e-6])
        del columns["i(vsupply)"]
        with self.assertRaises(waveform.MeasureError):
            wake_figures_of(columns)

    def test_missing_clock_or_reset_fails(self):
        for name in ("v(clk)", "v(rst_n)"):
            columns = wake_table([EDGES] * 2, [10e-6])
            del columns[name]
            with self.assertRaises(waveform.MeasureError, msg=name):
                wake_figures_of(columns)


def power_on_table(release, ready_edges=EDGES, en_at=None, tau=4e-6, stop=80e-6, bumps=(),
                   period=1e-6, lag=0.1e-6, ready_at=None):
    """VDD ramping up to the RST_N release, with EN following VDD or stepping at en_at."""
    time = [step * 50e-9 for step in range(int(stop / 50e-9) + 1)]
    supply = [min(1.8, 1.8 * t / release) for t in time]
    en = supply if en_at is None else [1.8 if t >= en_at else 0.0 for t in time]
    if ready_at is None:
        ready_at = edge_after(max(release, en_at or 0), ready_edges, period) + lag
    vref = []
    for t in time:
        level = 0.6 * (1 - math.exp(-t / tau))
        for start, height in bumps:
            if start <= t < start + 1e-6:
                level += height
        vref.append(level)
    return {
        "time": time,
        "v(vdd)": supply,
        "v(rst_n)": [1.8 if t >= release else 0.0 for t in time],
        "v(ready)": [1.8 if t >= ready_at else 0.0 for t in time],
        "v(vref)": vref,
        "v(en)": en,
        "v(clk)": clock(time, period, 0.5e-6, 1.8),
    }


def power_on_figures_of(columns):
    with tempfile.TemporaryDirectory() as folder:
        write_table(folder, "power_on.txt", columns)
        return waveform.power_on_figures(folder)


class PowerOn(unittest.TestCase):

    def test_known_ready(self):
        # RST_N releases at 1 us, and the 27th edge after it is at 27.5 us
        figures = power_on_figures_of(power_on_table(1e-6))
        self.assertAlmostEqual(figures["t_ready_us"], 26.6, delta=0.06)
        self.assertEqual(figures["ready_cycles"], EDGES)
        self.assertAlmostEqual(figures["vref_at_ready_err_pct"], 100 * math.exp(-27.6 / 4), delta=0.005)
        self.assertAlmostEqual(figures["vref_mv"], 600.0, delta=0.01)

    def test_early_ready_counts_against_final(self):
        # A 2.5 MHz clock gives READY at 11.8 us, where VREF is 5.2% short
        figures = power_on_figures_of(power_on_table(1e-6, period=0.4e-6))
        self.assertEqual(figures["ready_cycles"], EDGES)
        self.assertAlmostEqual(figures["vref_at_ready_err_pct"], 100 * math.exp(-11.8 / 4), delta=0.1)

    def test_release_is_the_later_of_reset_and_en(self):
        # RST_N at 1 us and EN at 3.2 us, then EN at 1 us and RST_N at 3.2 us
        for release, en_at in ((1e-6, 3.2e-6), (3.2e-6, 1e-6)):
            figures = power_on_figures_of(power_on_table(release, en_at=en_at))
            self.assertEqual(figures["ready_cycles"], EDGES)
            self.assertAlmostEqual(figures["t_ready_us"], 26.4, delta=0.06)

    def test_count_from_the_earlier_release_fails(self):
        for release, en_at in ((1e-6, 3.2e-6), (3.2e-6, 1e-6)):
            columns = power_on_table(release, en_at=en_at, ready_at=edge_after(1e-6, EDGES) + 0.1e-6)
            with self.assertRaises(waveform.MeasureError, msg=str((release, en_at))):
                power_on_figures_of(columns)

    def test_ready_a_cycle_early_or_late_fails(self):
        for count in (EDGES - 1, EDGES + 1):
            with self.assertRaises(waveform.MeasureError, msg=str(count)):
                power_on_figures_of(power_on_table(1e-6, ready_edges=count))

    def test_ready_that_never_rises_fails(self):
        with self.assertRaises(waveform.MeasureError):
            power_on_figures_of(power_on_table(1e-6, ready_edges=90))

    def test_missing_clock_or_en_fails(self):
        for name in ("v(clk)", "v(en)"):
            columns = power_on_table(1e-6)
            del columns[name]
            with self.assertRaises(waveform.MeasureError, msg=name):
                power_on_figures_of(columns)

    def test_peak_after_the_ramp_only(self):
        # The 0.9 V pulse ends before the ramp does and must not count
        columns = power_on_table(10e-6, tau=1e-6, bumps=[(5e-6, 0.9), (40e-6, 0.03)])
        self.assertAlmostEqual(power_on_figures_of(columns)["vref_peak_mv"], 630.0, delta=0.1)

    def test_peak_without_pulse_is_the_final_value(self):
        self.assertAlmostEqual(power_on_figures_of(power_on_table(1e-6))["vref_peak_mv"], 600.0, delta=0.01)

    def test_ready_before_reset_release_fails(self):
        with self.assertRaises(waveform.MeasureError):
            power_on_figures_of(power_on_table(10e-6, ready_at=2e-6))


if __name__ == "__main__":
    unittest.main()
