#==============================================================================
# test_model.py
# Tests of the model bench's measurements and model run
#==============================================================================

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model
import model_measure as measure
from signals import uneven_time, write_table


def wake(time, start, delay, slope, final, tau):
    """Dead time, a ramp of the given slope, then an exponential from SLEW*TAU off."""
    knee = slope * tau
    ramp_end = start + delay + (final - knee) / slope
    values = []
    for t in time:
        if t < start + delay:
            values.append(0.0)
        elif t < ramp_end:
            values.append(slope * (t - start - delay))
        else:
            values.append(final - knee * math.exp(-(t - ramp_end) / tau))
    return values, ramp_end


#------------------------------------------------------------------------------
# Edges
#------------------------------------------------------------------------------

class Edges(unittest.TestCase):

    def test_enable_edge_at_half(self):
        time = [0, 1e-6, 1.004e-6, 2e-6]
        self.assertAlmostEqual(measure.enable_edge(time, [0, 0, 1.8, 1.8], 0.9), 1.002e-6, delta=1e-12)

    def test_enable_that_never_rises_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.enable_edge([0, 1, 2], [0, 0, 0], 0.9)

    def test_enable_that_falls_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.enable_edge([0, 1, 2, 3], [0, 1.8, 0, 0], 0.9)

    def test_last_rise_skips_a_glitch(self):
        time = [0, 1, 2, 3, 4, 5]
        values = [0, 0.5, 0.1, 0.1, 0.6, 0.6]
        self.assertAlmostEqual(measure.last_rise(time, values, 0.3, 0), 3.4, places=12)

    def test_level_never_crossed_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.last_rise([0, 1, 2], [0, 0.2, 0.25], 0.3, 0)

    def test_level_given_back_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.last_rise([0, 1, 2], [0, 0.5, 0.2], 0.3, 0)


#------------------------------------------------------------------------------
# Ramp
#------------------------------------------------------------------------------

class Ramp(unittest.TestCase):

    def test_known_delay_and_slope(self):
        time = uneven_time(30e-6, 6000)
        values, _ = wake(time, 1e-6, 2e-6, 0.08e6, 0.6, 0.3e-6)
        delay, slope = measure.ramp(time, values, 0.6, 1e-6)
        self.assertAlmostEqual(delay, 2e-6, delta=0.01e-6)
        self.assertAlmostEqual(slope, 0.08e6, delta=0.0008e6)

    def test_slope_scales_with_final(self):
        time = uneven_time(30e-6, 6000)
        values, _ = wake(time, 1e-6, 2e-6, 0.16e6, 0.6, 0.3e-6)
        _, slope = measure.ramp(time, values, 0.6, 1e-6)
        self.assertAlmostEqual(slope, 0.16e6, delta=0.0016e6)

    def test_falling_waveform_fails(self):
        time = uneven_time(30e-6, 3000)
        values = [0.6 * math.exp(-t / 3e-6) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.ramp(time, values, 0.6, 0)

    def test_waveform_short_of_ninety_percent_fails(self):
        time = uneven_time(30e-6, 3000)
        values = [min(0.5, 0.1e6 * t) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.ramp(time, values, 0.6, 0)

    def test_line_before_start_fails(self):
        # A waveform that is already at 40% when EN rises
        time = uneven_time(30e-6, 3000)
        values = [0.24 + 0.05e6 * t if t < 7.2e-6 else 0.6 for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.ramp(time, values, 0.6, 0)


#------------------------------------------------------------------------------
# Band entry
#------------------------------------------------------------------------------

class Band(unittest.TestCase):

    def test_exponential_from_below(self):
        time = uneven_time(50e-6, 5000)
        values = [0.6 * (1 - math.exp(-t / 3e-6)) for t in time]
        entry = measure.band_entry(time, values, 0.6, 0.01, 0)
        self.assertAlmostEqual(entry, 3e-6 * math.log(100), delta=0.01e-6)

    def test_exponential_from_above(self):
        time = uneven_time(50e-6, 5000)
        values = [0.6 * (1 + 0.05 * math.exp(-t / 3e-6)) for t in time]
        entry = measure.band_entry(time, values, 0.6, 0.01, 0)
        self.assertAlmostEqual(entry, 3e-6 * math.log(5), delta=0.01e-6)

    def test_overshoot_leaving_band_counts(self):
        time = [0, 1, 2, 3, 4, 5, 6]
        values = [0, 0.6, 0.62, 0.6, 0.6, 0.6, 0.6]
        self.assertAlmostEqual(measure.band_entry(time, values, 0.6, 0.01, 0), 2.7, places=9)

    def test_never_enters_band_fails(self):
        time = uneven_time(10e-6, 1000)
        values = [0.6 * (1 - math.exp(-t / 3e-6)) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.band_entry(time, values, 0.6, 0.01, 0)

    def test_inside_all_along_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.band_entry([0, 1, 2], [0.6, 0.601, 0.6], 0.6, 0.01, 0)

    def test_zero_final_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.band_entry([0, 1, 2], [0, 0.6, 0.6], 0.0, 0.01, 0)

    def test_settle_after_enable_known_answer(self):
        time = uneven_time(25e-6, 10000)
        enable = [0.0 if t < 1e-6 else 1.8 for t in time]
        values, ramp_end = wake(time, 1e-6, 2e-6, 0.1e6, 0.6, 0.5e-6)
        table = {"time": time, "v(en)": enable, "v(vref)": values}
        edge, final, settle = measure.settle_after_enable(table, "v(en)", "v(vref)", 0.9, 2e-6, 0.01)
        knee = 0.1e6 * 0.5e-6
        expected = ramp_end + 0.5e-6 * math.log(knee / 0.006) - 1e-6
        self.assertAlmostEqual(final, 0.6, delta=1e-9)
        self.assertAlmostEqual(settle, expected, delta=0.01e-6)

    def test_settling_inside_final_window_fails(self):
        time = uneven_time(25e-6, 10000)
        enable = [0.0 if t < 1e-6 else 1.8 for t in time]
        values = [0.0 if t < 23.5e-6 else 0.6 for t in time]
        table = {"time": time, "v(en)": enable, "v(vref)": values}
        with self.assertRaises(measure.MeasureError):
            measure.settle_after_enable(table, "v(en)", "v(vref)", 0.9, 2e-6, 0.01)


#------------------------------------------------------------------------------
# Power-downs
#------------------------------------------------------------------------------

def enable_wave(time, edges, high=1.8, edge=5e-9):
    # EN from (instant, level) edges with linear edges of the given length
    values = []
    for t in time:
        level = 0.0
        for instant, state in edges:
            if t >= instant + edge:
                level = high if state else 0.0
            elif t > instant:
                share = (t - instant) / edge
                level = high * share if state else high * (1 - share)
        values.append(level)
    return values


class Wakes(unittest.TestCase):

    EDGES = [(1e-6, 1), (20e-6, 0), (20.2e-6, 1), (40e-6, 0), (40.02e-6, 1)]

    def table(self, edges=None):
        time = uneven_time(60e-6, 6000) + []
        time = sorted(set(time + [instant + offset for instant, _ in (edges or self.EDGES)
                                  for offset in (0.0, 2.5e-9, 5e-9)]))
        return {"time": time, "v(en)": enable_wave(time, edges or self.EDGES), "v(vref)": [0.6 for _ in time]}

    def test_pieces_and_low_times(self):
        pieces, lows = measure.wakes(self.table(), "v(en)", 0.9, 50e-9)
        self.assertEqual(len(pieces), 3)
        self.assertAlmostEqual(lows[0], 0.2e-6, delta=1e-12)
        self.assertAlmostEqual(lows[1], 0.02e-6, delta=1e-12)
        # The second piece runs from the middle of the 200 ns power-down to
        # 50 ns before the next fall
        self.assertAlmostEqual(pieces[1]["time"][0], 20.1e-6 + 2.5e-9, delta=0.02e-6)
        self.assertLessEqual(pieces[1]["time"][-1], 40e-6 + 2.5e-9 - 50e-9)
        self.assertGreater(pieces[1]["time"][-1], 40e-6 - 0.1e-6)
        self.assertEqual(pieces[2]["time"][-1], 60e-6)
        for piece in pieces:
            self.assertEqual(len(measure.crossings(piece["time"], piece["v(en)"], 0.9, rising=True)), 1)
            self.assertEqual(measure.crossings(piece["time"], piece["v(en)"], 0.9, rising=False), [])

    def test_enable_high_at_start_fails(self):
        table = self.table()
        table["v(en)"][0] = 1.8
        with self.assertRaises(measure.MeasureError):
            measure.wakes(table, "v(en)", 0.9, 50e-9)

    def test_enable_ending_low_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.wakes(self.table(self.EDGES[:4]), "v(en)", 0.9, 50e-9)

    def test_enable_that_never_rises_fails(self):
        table = self.table()
        table["v(en)"] = [0.0 for _ in table["time"]]
        with self.assertRaises(measure.MeasureError):
            measure.wakes(table, "v(en)", 0.9, 50e-9)

    def test_guard_past_the_rise_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.wakes(self.table(), "v(en)", 0.9, 25e-6)


def decay(time, start, lag, tau, before=0.6):
    return [before if t < start + lag else before * math.exp(-(t - start - lag) / tau) for t in time]


class Fall(unittest.TestCase):

    def run_fall(self, tau, lag=0.0):
        time = uneven_time(6e-6, 6000)
        enable = [1.8 if t < 1e-6 else 0.0 for t in time]
        return measure.fall_time_constant(time, enable, decay(time, 1e-6, lag, tau), 0.9, 0.5e-6)

    def test_known_time_constant(self):
        tau, to_e = self.run_fall(0.55e-6)
        self.assertAlmostEqual(tau, 0.55e-6, delta=0.005e-6)
        self.assertAlmostEqual(to_e, 0.55e-6, delta=0.005e-6)

    def test_lag_moves_only_the_time_to_e(self):
        tau, to_e = self.run_fall(0.55e-6, lag=0.1e-6)
        self.assertAlmostEqual(tau, 0.55e-6, delta=0.005e-6)
        self.assertAlmostEqual(to_e, 0.65e-6, delta=0.005e-6)

    def test_doubled_time_constant_is_seen(self):
        tau, _ = self.run_fall(1.1e-6)
        self.assertAlmostEqual(tau, 1.1e-6, delta=0.01e-6)

    def test_no_decay_fails(self):
        time = uneven_time(6e-6, 600)
        enable = [1.8 if t < 1e-6 else 0.0 for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.fall_time_constant(time, enable, [0.6 for _ in time], 0.9, 0.5e-6)

    def test_rising_enable_fails(self):
        time = uneven_time(6e-6, 600)
        enable = [0.0 if t < 1e-6 else 1.8 for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.fall_time_constant(time, enable, decay(time, 1e-6, 0, 0.5e-6), 0.9, 0.5e-6)

    def test_enable_that_never_falls_fails(self):
        time = uneven_time(6e-6, 600)
        with self.assertRaises(measure.MeasureError):
            measure.fall_time_constant(time, [1.8 for _ in time], decay(time, 1e-6, 0, 0.5e-6), 0.9, 0.5e-6)


class Schedule(unittest.TestCase):

    def test_schedule_of_the_compared_run(self):
        edges, stop = model.enable_schedule((20e-9, 1e-6))
        self.assertEqual([level for _, level in edges], [1, 0, 1, 0, 1])
        expected = [1e-6, 49e-6, 49.02e-6, 97.02e-6, 98.02e-6]
        for (instant, _), want in zip(edges, expected):
            self.assertAlmostEqual(instant, want, delta=1e-12)
        self.assertAlmostEqual(stop, 146.02e-6, delta=1e-12)

    def test_source_levels(self):
        source = model.enable_source((20e-9,))
        self.assertTrue(source.startswith("pwl(0 0 1e-06 0 1.005e-06 {vdd} 4.9e-05 {vdd} 4.9005e-05 0 "))
        self.assertTrue(source.endswith("4.902e-05 0 4.9025e-05 {vdd})"))

    def test_labels(self):
        self.assertEqual([model.low_label(low) for low in (20e-9, 200e-9, 1e-6)], ["20ns", "200ns", "1us"])


class TrimStep(unittest.TestCase):

    def test_known_step(self):
        # 0.75% a code, so code 0000 is 6% under code 1000
        self.assertAlmostEqual(model.trim_step(0.564, 0.6, 0.0), 0.0075, delta=1e-12)

    def test_supply_term_comes_off_both(self):
        term = 0.0002
        self.assertAlmostEqual(model.trim_step(0.564 + term, 0.6 + term, term), 0.0075, delta=1e-12)

    def test_codes_in_the_wrong_order_give_a_negative_step(self):
        self.assertLess(model.trim_step(0.6, 0.564, 0.0), 0)


class RewakeFigures(unittest.TestCase):

    def test_worst_in_either_order(self):
        transistor = [8e-6, 9e-6, 10e-6]
        for model_times, worst in (([4e-6, 9e-6, 10e-6], 50.0), ([8e-6, 9e-6, 12e-6], 20.0)):
            figures = model.rewake_figures(transistor, model_times)
            self.assertAlmostEqual(figures["rewake_error_pct"], worst, delta=1e-9)

    def test_early_and_late_count_alike(self):
        early = model.rewake_figures([10e-6] * 3, [8e-6, 10e-6, 10e-6])
        late = model.rewake_figures([10e-6] * 3, [12e-6, 10e-6, 10e-6])
        self.assertAlmostEqual(early["rewake_error_pct"], 20.0, delta=1e-9)
        self.assertAlmostEqual(late["rewake_error_pct"], 20.0, delta=1e-9)
        self.assertAlmostEqual(early["rewake_20ns_model_us"], 8.0, delta=1e-9)
        self.assertAlmostEqual(early["rewake_200ns_transistor_us"], 10.0, delta=1e-9)

    def test_missing_wake_fails(self):
        with self.assertRaises(model.BenchError):
            model.rewake_figures([8e-6, 9e-6], [8e-6, 9e-6])

    def test_each_wake_settles_from_its_own_rise(self):
        # Delays of 2, 1, 1.5 and 2.5 us after each rise, then the same ramp and tail
        edges, stop = model.enable_schedule(model.EN_LOW_TIMES)
        rises = [instant for instant, level in edges if level]
        delays = [2e-6, 1e-6, 1.5e-6, 2.5e-6]
        time = sorted(set(uneven_time(stop, 40000) + [instant + offset for instant, _ in edges
                                                       for offset in (0.0, 2.5e-9, 5e-9)]))
        vref = []
        for t in time:
            index = max(i for i, rise in enumerate(rises) if t >= rise) if t >= rises[0] else 0
            values, _ = wake([t], rises[index], delays[index], 0.1e6, 0.6, 0.5e-6)
            vref.append(values[0])
        table = {"time": time, "v(en)": enable_wave(time, edges), "v(vref)": vref}
        settled = model.wake_settling(table, 0.9)
        knee = 0.1e6 * 0.5e-6
        for (final, settle), delay in zip(settled, delays):
            self.assertAlmostEqual(final, 0.6, delta=1e-6)
            expected = delay + (0.6 - knee) / 0.1e6 + 0.5e-6 * math.log(knee / 0.006) + 2.5e-9
            self.assertAlmostEqual(settle, expected, delta=0.01e-6)

    def test_wrong_low_time_fails(self):
        edges = [(1e-6, 1), (49e-6, 0), (49.05e-6, 1), (97.05e-6, 0), (97.25e-6, 1), (145.25e-6, 0), (146.25e-6, 1)]
        time = sorted(set(uneven_time(194.25e-6, 20000) + [instant + offset for instant, _ in edges
                                                           for offset in (0.0, 2.5e-9, 5e-9)]))
        table = {"time": time, "v(en)": enable_wave(time, edges), "v(vref)": [0.6 for _ in time]}
        with self.assertRaises(model.BenchError):
            model.wake_settling(table, 0.9)


#------------------------------------------------------------------------------
# Tail fit
#------------------------------------------------------------------------------

class Tail(unittest.TestCase):

    def test_known_tau_either_sign(self):
        time = uneven_time(20e-6, 4000)
        for sign in (1, -1):
            deviation = [0 if t < 2e-6 else sign * 5e-3 * math.exp(-(t - 2e-6) / 0.8e-6) for t in time]
            fit = measure.tail_fit(time, deviation, 2e-6)
            self.assertAlmostEqual(fit.tau, 0.8e-6, delta=0.008e-6)
            self.assertGreater(fit.r2, 0.999)

    def test_tail_starts_under_a_third(self):
        # A fast first part, then the slow tail that the fit must report
        time = uneven_time(30e-6, 6000)
        deviation = [0.6 * math.exp(-t / 0.1e-6) + 0.4 * math.exp(-t / 2e-6) for t in time]
        fit = measure.tail_fit(time, deviation, 0)
        self.assertAlmostEqual(fit.tau, 2e-6, delta=0.1e-6)

    def test_linear_decay_fails(self):
        time = uneven_time(20e-6, 4000)
        deviation = [max(5e-3 * (1 - t / 10e-6), -1e-3) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.tail_fit(time, deviation, 0)

    def test_growing_deviation_fails(self):
        time = uneven_time(20e-6, 4000)
        deviation = [5e-3 * math.exp((t - 20e-6) / 2e-6) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.tail_fit(time, deviation, 0)

    def test_tail_cut_short_fails(self):
        time = uneven_time(2e-6, 400)
        deviation = [5e-3 * math.exp(-t / 1e-6) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.tail_fit(time, deviation, 0)

    def test_no_deviation_fails(self):
        time = uneven_time(2e-6, 400)
        with self.assertRaises(measure.MeasureError):
            measure.tail_fit(time, [0.0 for _ in time], 0)


#------------------------------------------------------------------------------
# Slow tail of a wake-up
#------------------------------------------------------------------------------

def slow_wave(time, final, amplitude, tau, start):
    # The loop's fast approach, dead by start, under the slow tail
    return [final * (1 + amplitude * math.exp(-(t - start) / tau)) - 0.05 * math.exp(-t / 0.3e-6)
            for t in time]


class SlowTail(unittest.TestCase):

    def test_known_tau_and_amplitude_either_sign(self):
        time = uneven_time(49e-6, 1000)
        for amplitude in (0.015, -0.015):
            values = slow_wave(time, 0.6, amplitude, 5e-6, 20e-6)
            tail = measure.slow_tail(time, values, 20e-6, values[-1])
            self.assertTrue(tail.found)
            self.assertAlmostEqual(tail.tau, 5e-6, delta=0.02e-6)
            self.assertAlmostEqual(tail.amplitude, amplitude, delta=0.01 * abs(amplitude))
            self.assertAlmostEqual(tail.final, 0.6, delta=1e-6)
            self.assertGreater(tail.r2, 0.9999)

    def test_doubled_tau_and_amplitude_are_seen(self):
        time = uneven_time(49e-6, 1000)
        base = measure.slow_tail(time, slow_wave(time, 0.6, 0.01, 3e-6, 20e-6), 20e-6, 0.6)
        longer = measure.slow_tail(time, slow_wave(time, 0.6, 0.01, 6e-6, 20e-6), 20e-6, 0.6)
        larger = measure.slow_tail(time, slow_wave(time, 0.6, 0.02, 3e-6, 20e-6), 20e-6, 0.6)
        self.assertAlmostEqual(longer.tau / base.tau, 2.0, delta=0.02)
        self.assertAlmostEqual(longer.amplitude / base.amplitude, 1.0, delta=0.01)
        self.assertAlmostEqual(larger.amplitude / base.amplitude, 2.0, delta=0.02)
        self.assertAlmostEqual(larger.tau / base.tau, 1.0, delta=0.01)

    def test_tail_amplitude_is_taken_at_the_start(self):
        # The same tail fitted 5 us later is e times smaller
        time = uneven_time(49e-6, 1000)
        values = slow_wave(time, 0.6, 0.02, 5e-6, 15e-6)
        early = measure.slow_tail(time, values, 15e-6, 0.6)
        late = measure.slow_tail(time, values, 20e-6, 0.6)
        self.assertAlmostEqual(early.amplitude / late.amplitude, math.e, delta=0.02)

    def test_no_tail_is_a_measured_zero(self):
        time = uneven_time(49e-6, 1000)
        for values in ([0.6 for _ in time], slow_wave(time, 0.6, 0.0002, 5e-6, 20e-6)):
            tail = measure.slow_tail(time, values, 20e-6, values[-1])
            self.assertFalse(tail.found)
            self.assertEqual(tail.amplitude, 0.0)

    def test_tail_over_the_floor_is_fitted(self):
        time = uneven_time(49e-6, 1000)
        tail = measure.slow_tail(time, slow_wave(time, 0.6, 0.001, 5e-6, 20e-6), 20e-6, 0.6)
        self.assertTrue(tail.found)
        self.assertAlmostEqual(tail.amplitude, 0.001, delta=0.00002)

    def test_too_few_points_fail(self):
        time = uneven_time(49e-6, 1000)
        values = slow_wave(time, 0.6, 0.015, 5e-6, 20e-6)
        with self.assertRaises(measure.MeasureError):
            measure.slow_tail(time, values, 48.5e-6, 0.6)

    def test_run_too_short_for_the_tail_fails(self):
        # A 15 us tail seen for 29 us leaves its final value open
        time = uneven_time(49e-6, 1000)
        values = slow_wave(time, 0.6, 0.015, 15e-6, 20e-6)
        with self.assertRaises(measure.MeasureError):
            measure.slow_tail(time, values, 20e-6, values[-1])

    def test_non_exponential_tails_fail(self):
        time = uneven_time(49e-6, 1000)
        linear = [0.6 + 0.01 * max(0.0, 1 - (t - 20e-6) / 20e-6) for t in time]
        ringing = [0.6 + 0.01 * math.exp(-(t - 20e-6) / 10e-6) * math.cos(2 * math.pi * t / 6e-6) for t in time]
        growing = [0.6 + 0.01 * math.exp((t - 49e-6) / 5e-6) for t in time]
        for values in (linear, ringing, growing):
            with self.assertRaises(measure.MeasureError):
                measure.slow_tail(time, values, 20e-6, values[-1])

    def test_garbled_input_fails(self):
        time = uneven_time(49e-6, 1000)
        values = slow_wave(time, 0.6, 0.015, 5e-6, 20e-6)
        with self.assertRaises(measure.MeasureError):
            measure.slow_tail(time, values[:-1], 20e-6, 0.6)
        with self.assertRaises(measure.MeasureError):
            measure.slow_tail(time, values, 20e-6, 0.0)


class BiasParameters(unittest.TestCase):

    def wake_with_bias(self, error, bias_tau):
        # The model's own equations, at 0.6 V, DELAY 2 us, SLEW 0.08 V/us, TAU 0.5 us
        time = uneven_time(49e-6, 2000)
        values, ramp_end = wake(time, 1e-6, 2e-6, 0.08e6, 0.6, 0.5e-6)
        for index, t in enumerate(time):
            if t > ramp_end:
                after = t - ramp_end
                values[index] += 0.6 * error * (math.exp(-after / bias_tau) - math.exp(-after / 0.5e-6))
        return {"time": time, "v(en)": [0.0 if t < 1e-6 else 1.8 for t in time], "v(vref)": values}, ramp_end

    def test_error_carried_back_to_release(self):
        for error in (0.05, -0.03):
            table, ramp_end = self.wake_with_bias(error, 4.5e-6)
            release = ramp_end - 1e-6
            found, tau, tail = model.bias_parameters(table, 1e-6, 2e-6, 0.08e6, 0.6, 0.5e-6, release)
            self.assertAlmostEqual(tau, 4.5e-6, delta=0.05e-6)
            self.assertAlmostEqual(found, error, delta=0.02 * abs(error))
            # Ten TAU after the 90% crossing, at the next sample
            self.assertAlmostEqual(tail.start, 1e-6 + 2e-6 + 0.9 * 0.6 / 0.08e6 + 5e-6 + 0.015e-6, delta=0.02e-6)

    def test_no_bias_gives_zero(self):
        table, ramp_end = self.wake_with_bias(0.0, 4.5e-6)
        found, tau, tail = model.bias_parameters(table, 1e-6, 2e-6, 0.08e6, 0.6, 0.5e-6, ramp_end - 1e-6)
        self.assertEqual(found, 0.0)
        self.assertIsNone(tau)
        self.assertFalse(tail.found)


#------------------------------------------------------------------------------
# Tables, netlist and command
#------------------------------------------------------------------------------

FLAT = """* extracted
.subckt teal_anchor VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF
X0 d1 vg VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=20
C0 vg VDD 2.1f
.ends
"""


class Inputs(unittest.TestCase):

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.read_table(Path(folder) / "wake_1000.txt", ["v(en)", "v(vref)"])

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wake_1000.txt"
            path.write_text("time v(en) v(vref)\n0 0 0\n1e-6 1.8 0.3\n2e-6 1.8 x\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path, ["v(en)", "v(vref)"])

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "step.txt", {"time": [0, 1e-6, 2e-6], "v(vref)": [0.6, 0.6, 0.6]})
            with self.assertRaises(model.BenchError):
                model.checked_table(path, ["v(vref)"], 18e-6)

    def test_probe_adds_vg_port(self):
        text = model.probe_top(FLAT)
        self.assertIn(".subckt teal_anchor_probe VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF vg", text)
        self.assertIn(".subckt teal_anchor VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF\n", text)
        self.assertEqual(text.count("X0 d1 vg VDD VDD"), 2)

    def test_probe_without_top_or_vg_fails(self):
        with self.assertRaises(model.BenchError):
            model.probe_top(FLAT.replace("teal_anchor", "other"))
        with self.assertRaises(model.BenchError):
            model.probe_top(FLAT.replace(" vg ", " vh "))

    def test_command_fails_outside_signoff(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


#------------------------------------------------------------------------------
# Model in Icarus
#------------------------------------------------------------------------------

class ModelRun(unittest.TestCase):

    PARAMETERS = {"DELAY_NS": 1000.0, "SLEW_V_PER_US": 0.1, "TAU_NS": 1000.0,
                  "VREF_NOMINAL": 0.6, "TRIM_STEP": 0.0075, "PSR_DC_DB": -60.0, "VDD_VOLTS": 1.8,
                  "TAU_OFF_NS": 500.0}

    def settle(self, parameters, code):
        with tempfile.TemporaryDirectory() as folder:
            table = model.model_run(Path(folder), parameters, code)
        return measure.settle_after_enable(table, "v(en)", "v(vref)", 0.5, 2e-6, 0.01)

    def wakes(self, parameters, low):
        with tempfile.TemporaryDirectory() as folder:
            table = model.model_run(Path(folder), parameters, 0b1000, (low,))
        pieces, _ = measure.wakes(table, "v(en)", 0.5, model.FALL_GUARD)
        return [measure.settle_after_enable(piece, "v(en)", "v(vref)", 0.5, 2e-6, 0.01)[2]
                for piece in pieces]

    def test_settling_follows_equations(self):
        # Ramp from 0 to 500 mV at 0.1 V/us, then 100 mV to 6 mV with tau
        _, final, settle = self.settle(self.PARAMETERS, 0b1000)
        self.assertAlmostEqual(final, 0.6, delta=1e-6)
        expected = 1e-6 + 5e-6 + 1e-6 * math.log(100 / 6)
        self.assertAlmostEqual(settle, expected, delta=0.03e-6)

    def test_delay_and_tau_move_settling(self):
        slower = dict(self.PARAMETERS, DELAY_NS=3000.0)
        _, _, settle = self.settle(slower, 0b1000)
        self.assertAlmostEqual(settle, 3e-6 + 5e-6 + 1e-6 * math.log(100 / 6), delta=0.03e-6)

    def test_ramp_scales_with_code(self):
        # Code 0000 scales the final value and the slew alike, so the ramp
        # takes as long as at code 1000
        _, final, settle = self.settle(self.PARAMETERS, 0b0000)
        scale = 1 - 8 * 0.0075
        self.assertAlmostEqual(final, 0.6 * scale, delta=1e-6)
        knee = 0.1 * scale
        expected = 1e-6 + (0.6 * scale - knee) / (0.1e6 * scale) + 1e-6 * math.log(knee / (0.006 * scale))
        self.assertAlmostEqual(settle, expected, delta=0.03e-6)


    def test_bias_term_follows_equations(self):
        # Release at 1 + 5 us, where the path is 100 mV short and settles
        # with 1 us, and the bias term is 0.6 V * error * (e^-x/4us - e^-x/1us)
        for error in (0.03, -0.03):
            parameters = dict(self.PARAMETERS, BIAS_ERROR=error, BIAS_TAU_NS=4000.0)
            _, final, settle = self.settle(parameters, 0b1000)
            self.assertAlmostEqual(final, 0.6, delta=2e-6)

            def deviation(x):
                return -0.1 * math.exp(-x / 1e-6) + 0.6 * error * (math.exp(-x / 4e-6) - math.exp(-x / 1e-6))

            # Last instant outside the 1% band, by bisection from a point inside
            low, high = 0.0, 40e-6
            for _ in range(80):
                middle = (low + high) / 2
                inside_after = all(abs(deviation(middle + step * 1e-8)) <= 0.006 for step in range(0, 2000, 50))
                low, high = (low, middle) if inside_after else (middle, high)
            self.assertAlmostEqual(settle, 6e-6 + high, delta=0.03e-6)

    def test_decay_goes_on_through_the_delay(self):
        # After 200 ns low, VREF has decayed with 0.5 us for 0.2 + 1 us when
        # the ramp starts, then rises to the knee at 500 mV and settles
        first, after = self.wakes(self.PARAMETERS, 200e-9)
        self.assertAlmostEqual(first, 1e-6 + 5e-6 + 1e-6 * math.log(100 / 6), delta=0.03e-6)
        start = 0.6 * math.exp(-1.2e-6 / 0.5e-6)
        expected = 1e-6 + (0.5 - start) / 0.1e6 + 1e-6 * math.log(100 / 6)
        self.assertAlmostEqual(after, expected, delta=0.03e-6)

    def test_power_down_time_constant_moves_the_wake(self):
        # A doubled TAU_OFF_NS leaves 0.6 V * e^-1.2 at the ramp's start
        _, after = self.wakes(dict(self.PARAMETERS, TAU_OFF_NS=1000.0), 200e-9)
        start = 0.6 * math.exp(-1.2e-6 / 1e-6)
        expected = 1e-6 + (0.5 - start) / 0.1e6 + 1e-6 * math.log(100 / 6)
        self.assertAlmostEqual(after, expected, delta=0.03e-6)

    def test_trim_step_moves_the_final_value(self):
        for step in (0.0075, 0.015):
            _, final, _ = self.settle(dict(self.PARAMETERS, TRIM_STEP=step), 0b1111)
            self.assertAlmostEqual(final, 0.6 * (1 + 7 * step), delta=2e-6)

    def test_bias_term_moves_settling_by_its_tau(self):
        slow = dict(self.PARAMETERS, BIAS_ERROR=0.05, BIAS_TAU_NS=8000.0)
        fast = dict(self.PARAMETERS, BIAS_ERROR=0.05, BIAS_TAU_NS=4000.0)
        _, _, settle_slow = self.settle(slow, 0b1000)
        _, _, settle_fast = self.settle(fast, 0b1000)
        self.assertGreater(settle_slow - settle_fast, 4e-6)

if __name__ == "__main__":
    unittest.main()
