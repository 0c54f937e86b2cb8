#==============================================================================
# test_trim_record.py
# Tests of the many-sample trim summary
#==============================================================================

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_record as record


def write_samples(folder, samples):
    for number, figures in enumerate(samples, start=1):
        sample = Path(folder) / f"tt_sample_{number}"
        sample.mkdir()
        lines = ["codes in mV: 590.0 595.0"] + [f"{name} = {value}" for name, value in figures.items()]
        (sample / "command.log").write_text("\n".join(lines) + "\n")


def sample(code, error, nominal):
    return {"trim_code": code, "vref_error_pct": error, "vref_nominal_pct": nominal}


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

class SummaryTest(unittest.TestCase):

    def test_known_spread_and_counts(self):
        # Nominal VREF of 98, 100 and 102 % has a sample sigma of exactly 2 %.
        samples = [sample(0, 0.4, 98.0), sample(7, 1.7, 100.0), sample(15, 0.9, 102.0)]
        summary = record.summarise(samples)
        self.assertAlmostEqual(summary["sigma_pct"], 2.0, places=9)
        self.assertEqual(summary["end_codes"], 2)
        self.assertEqual(summary["outside_band"], 1)
        self.assertAlmostEqual(summary["worst_error_pct"], 1.7)
        self.assertEqual(summary["worst_sample"], 2)

    def test_worst_in_either_order(self):
        forward = record.summarise([sample(3, 0.2, 99.0), sample(4, 1.1, 101.0)])
        backward = record.summarise([sample(4, 1.1, 101.0), sample(3, 0.2, 99.0)])
        self.assertAlmostEqual(forward["worst_error_pct"], 1.1)
        self.assertAlmostEqual(backward["worst_error_pct"], 1.1)
        self.assertEqual(forward["worst_sample"], 2)
        self.assertEqual(backward["worst_sample"], 1)

    def test_band_edge_is_inside(self):
        summary = record.summarise([sample(5, 1.5, 100.0), sample(6, 1.5001, 100.0)])
        self.assertEqual(summary["outside_band"], 1)

    def test_one_sample_fails(self):
        with self.assertRaises(record.RecordError):
            record.summarise([sample(8, 0.1, 100.0)])


#------------------------------------------------------------------------------
# Logs
#------------------------------------------------------------------------------

class LogTest(unittest.TestCase):

    def test_reads_folders_in_sample_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, [sample(1, 0.5, 99.0)] * 10 + [sample(15, 1.9, 103.0)])
            logs = record.sample_logs(folder)
            self.assertEqual(logs[-1].parent.name, "tt_sample_11")
            figures = record.read_sample(logs[-1])
            self.assertEqual(figures["trim_code"], 15)
            self.assertAlmostEqual(figures["vref_nominal_pct"], 103.0)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, [{"trim_code": 8, "vref_error_pct": 0.3}])
            with self.assertRaises(record.RecordError):
                record.read_sample(record.sample_logs(folder)[0])

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "command.log"
            log.write_text("trim_code = 8\nvref_error_pct = 0.3\nvref_nominal_pct 100.2\n")
            with self.assertRaises(record.RecordError):
                record.read_sample(log)

    def test_not_a_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "command.log"
            log.write_text("trim_code = 8\nvref_error_pct = nan\nvref_nominal_pct = 100.2\n")
            with self.assertRaises(record.RecordError):
                record.read_sample(log)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(record.RecordError):
                record.sample_logs(folder)

    def test_command_fails_without_run(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_record.py"), folder],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertNotIn("sigma_pct", result.stdout)

    def test_command_prints_summary(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, [sample(0, 0.4, 98.0), sample(7, 1.7, 100.0), sample(15, 0.9, 102.0)])
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_record.py"), folder],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("sigma_pct = 2.0000", result.stdout)
            self.assertIn("end_codes = 2", result.stdout)
            self.assertIn("outside_band = 1", result.stdout)


if __name__ == "__main__":
    unittest.main()
