#==============================================================================
# test_trim_search.py
# Tests of the trim step, range, code choice and error
#==============================================================================

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim
import trim_search as search

CASES = ROOT / "tests" / "cases"


def linear_table(step_pct=0.775, middle=600.0):
    step = middle * step_pct / 100
    return [middle + step * (code - 7.5) for code in range(16)]


#------------------------------------------------------------------------------
# Step and range
#------------------------------------------------------------------------------

class StepAndRange(unittest.TestCase):

    def test_linear_table(self):
        table = linear_table()
        self.assertAlmostEqual(search.step_pct(table), 0.775, places=9)
        self.assertAlmostEqual(search.range_pct(table), 6.2, places=9)

    def test_carry_step_twice_the_lsb(self):
        table = linear_table()
        table = table[:8] + [value + 4.65 for value in table[8:]]
        self.assertAlmostEqual(search.step_pct(table), 2 * 0.775, delta=0.01)

    def test_falling_table_gives_negative_range(self):
        table = linear_table()[::-1]
        self.assertAlmostEqual(search.step_pct(table), 0.775, places=9)
        self.assertAlmostEqual(search.range_pct(table), -6.2, places=9)

    def test_share_of_own_mid_code(self):
        table = [2 * value for value in linear_table()]
        self.assertAlmostEqual(search.step_pct(table), 0.775, places=9)
        self.assertAlmostEqual(search.mid_code_vref(table), 1200.0, places=9)

    def test_short_table_fails(self):
        with self.assertRaises(search.MeasureError):
            search.step_pct(linear_table()[:15])

    def test_nan_fails(self):
        table = linear_table()
        table[3] = math.nan
        with self.assertRaises(search.MeasureError):
            search.range_pct(table)


#------------------------------------------------------------------------------
# Code choice and worst error
#------------------------------------------------------------------------------

class Choice(unittest.TestCase):

    def test_nearest_code(self):
        table = linear_table()
        self.assertEqual(search.nearest_code(table, 602.3), 8)
        self.assertEqual(search.nearest_code(table, 597.7), 7)

    def test_nearest_code_on_falling_table(self):
        table = linear_table()[::-1]
        self.assertEqual(search.nearest_code(table, 602.3), 7)
        self.assertEqual(search.nearest_code(table, 570.0), 14)

    def test_tie_takes_lower_code(self):
        table = [float(code) for code in range(16)]
        self.assertEqual(search.nearest_code(table, 4.5), 4)

    def test_worst_error_both_orders(self):
        self.assertAlmostEqual(search.worst_error_pct([597.0, 603.3], 600.0), 0.55, places=9)
        self.assertAlmostEqual(search.worst_error_pct([603.3, 597.0], 600.0), 0.55, places=9)
        self.assertAlmostEqual(search.worst_error_pct([596.7, 603.0], 600.0), 0.55, places=9)
        self.assertAlmostEqual(search.worst_error_pct([603.0, 596.7], 600.0), 0.55, places=9)

    def test_empty_sweep_fails(self):
        with self.assertRaises(search.MeasureError):
            search.worst_error_pct([], 600.0)


#------------------------------------------------------------------------------
# Simulator output
#------------------------------------------------------------------------------

class Parsing(unittest.TestCase):

    def test_print_line(self):
        text = "ngspice 4 -> print v(vref)\nv(vref) = 6.023250e-01\n"
        self.assertEqual(search.parse_values(text, "v(vref)"), [0.602325])

    def test_garbled_value_fails(self):
        with self.assertRaises(search.MeasureError):
            search.parse_values("v(vref) = 6.02e-01x\n", "v(vref)")

    def test_missing_value(self):
        self.assertEqual(search.parse_values("Error: no such vector v(vref)\n", "v(vref)"), [])

    def test_short_sweep_fails(self):
        with self.assertRaises(search.MeasureError):
            trim.read_sweep("-40 0.6\n-35 0.6\n")

    def test_garbled_sweep_fails(self):
        rows = "\n".join(f"{temp} 0.6" for temp in range(-40, 86, 5)).replace("0.6", "0.6 x", 1)
        with self.assertRaises(search.MeasureError):
            trim.read_sweep(rows)


class Convergence(unittest.TestCase):
    """Which ngspice answers end a sample. The lines are as ngspice prints them."""

    SINGULAR = "Warning: singular matrix:  check node q.xdut.xcore.xq12.qpnp#emitter\n"

    def test_clean_answer_passes(self):
        text = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        self.assertIsNone(trim.failure(text))

    def test_recovered_singular_matrix_passes(self):
        text = (self.SINGULAR + "Note: Starting dynamic gmin stepping\n"
                "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                "Note: True gmin stepping completed\nNo. of Data Rows : 26\n")
        self.assertIsNone(trim.failure(text))

    def test_unrecovered_singular_matrix_fails(self):
        text = (self.SINGULAR + "Note: Starting dynamic gmin stepping\n"
                "Warning: Dynamic gmin stepping failed\n")
        self.assertEqual(trim.failure(text), "singular matrix")

    def test_failed_source_stepping_fails(self):
        text = (self.SINGULAR + "Warning: True gmin stepping failed\n"
                "Warning: source stepping failed\nNote: Source stepping completed\n")
        self.assertEqual(trim.failure(text), "singular matrix")

    def test_second_singular_matrix_needs_its_own_recovery(self):
        text = (self.SINGULAR + "Note: True gmin stepping completed\n" + self.SINGULAR)
        self.assertEqual(trim.failure(text), "singular matrix")

    def test_completion_before_the_warning_does_not_count(self):
        text = "Note: Dynamic gmin stepping completed\n" + self.SINGULAR
        self.assertEqual(trim.failure(text), "singular matrix")

    def test_error_fails_whatever_follows(self):
        text = "Error: no such vector v(vref)\nNote: True gmin stepping completed\n"
        self.assertEqual(trim.failure(text), "Error")


#------------------------------------------------------------------------------
# Whole bench on a stand-in with a known answer
#------------------------------------------------------------------------------

class Bench(unittest.TestCase):

    def run_bench(self, top):
        folder = Path(tempfile.mkdtemp(prefix="trim_test_"))
        return trim.measure(folder, str(CASES / "empty_header.spice"),
                            str(CASES / "empty_netlist.spice"), top)

    def test_known_answer(self):
        figures = self.run_bench(CASES / "trim_ideal_top.spice")
        self.assertEqual(figures["trim_code"], 8)
        self.assertAlmostEqual(figures["vref_trim_mv"], 602.325, places=2)
        self.assertAlmostEqual(figures["step_pct"], 0.775, places=3)
        self.assertAlmostEqual(figures["range_pct"], 6.2, places=3)
        # Lowest point: 1.62 V and -40 C on code 1000
        self.assertAlmostEqual(figures["vref_min_mv"], 595.843, places=2)
        self.assertAlmostEqual(figures["vref_error_pct"], 0.6929, places=3)

    def test_missing_top_fails(self):
        with self.assertRaises(search.MeasureError):
            self.run_bench(CASES / "no_such_top.spice")

    def test_command_without_signoff_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")],
                                capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("step_pct", result.stdout)


if __name__ == "__main__":
    unittest.main()
