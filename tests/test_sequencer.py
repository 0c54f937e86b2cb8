#==============================================================================
# test_sequencer.py
# Tests of the sequencer bench, its reading and its planted fault
#==============================================================================

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sequencer

BENCH = ROOT / "benches" / "sequencer.py"
FAULT = ROOT / "tests" / "faults" / "settle_counter_narrow.patch"

RESET_TEXT = """run 0, seed 1: 0 of 600 samples unknown, 0 high in reset
run 16, flops at X: 600 of 600 samples unknown, 0 high in reset
failure in run 3: READY is high in 12 samples with RST_N low
model corner: DELAY_NS 2152.400000, SLEW_V_PER_US 0.072737, TAU_NS 841.350000, BIAS_ERROR 0.004647, BIAS_TAU_NS 6476.400000
failures = 1
unknown_outputs = 600
"""


def figures(text):
    return {match.group(1): int(match.group(2))
            for match in re.finditer(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

class ReadTest(unittest.TestCase):

    def test_counts_are_read(self):
        counts = sequencer.read_counts(RESET_TEXT, ("failures", "unknown_outputs"))
        self.assertEqual(counts, {"failures": 1, "unknown_outputs": 600})

    def test_failure_lines_are_not_counts(self):
        self.assertEqual(sequencer.failure_lines(RESET_TEXT),
                         ["failure in run 3: READY is high in 12 samples with RST_N low"])

    def test_garbled_count_fails(self):
        for value in ("x", "2.5", "-1", "", "1 2", "nan"):
            text = RESET_TEXT.replace("unknown_outputs = 600", f"unknown_outputs = {value}")
            with self.assertRaises(sequencer.BenchError, msg=value):
                sequencer.read_counts(text, ("failures", "unknown_outputs"))

    def test_missing_count_fails(self):
        text = RESET_TEXT.replace("unknown_outputs = 600\n", "")
        with self.assertRaises(sequencer.BenchError):
            sequencer.read_counts(text, ("failures", "unknown_outputs"))
        with self.assertRaises(sequencer.BenchError):
            sequencer.read_counts("", ("failures",))

    def test_count_printed_twice_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.read_counts(RESET_TEXT + "failures = 0\n", ("failures", "unknown_outputs"))

    def test_corner_echo_is_checked(self):
        sequencer.check_corner(RESET_TEXT, sequencer.CORNERS["tt"])
        with self.assertRaises(sequencer.BenchError):
            sequencer.check_corner(RESET_TEXT, sequencer.CORNERS["ss_cold"])
        with self.assertRaises(sequencer.BenchError):
            sequencer.check_corner(RESET_TEXT.replace("model corner", "corner"), sequencer.CORNERS["tt"])

    def test_bias_parameters_are_checked(self):
        for old, new in (("BIAS_ERROR 0.004647", "BIAS_ERROR 0.009294"), ("BIAS_TAU_NS 6476.4", "BIAS_TAU_NS 3238.2")):
            with self.assertRaises(sequencer.BenchError, msg=new):
                sequencer.check_corner(RESET_TEXT.replace(old, new), sequencer.CORNERS["tt"])
        with self.assertRaises(sequencer.BenchError):
            sequencer.check_corner(RESET_TEXT.replace(", BIAS_ERROR 0.004647, BIAS_TAU_NS 6476.400000", ""),
                                   sequencer.CORNERS["tt"])

    def test_three_corners(self):
        self.assertEqual(list(sequencer.CORNERS), ["tt", "ss_cold", "ff_hot"])
        self.assertEqual(sequencer.CORNERS["ss_cold"]["TAU_NS"], 668.92)
        for corner in sequencer.CORNERS.values():
            self.assertEqual(set(corner), set(sequencer.PARAMETERS))


#------------------------------------------------------------------------------
# Runs in Icarus
#------------------------------------------------------------------------------

def run_bench(folder, *extra):
    return subprocess.run([sys.executable, str(BENCH), str(folder), *extra],
                          cwd=ROOT, capture_output=True, text=True)


class RunTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="sequencer_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def patched_rtl(self, patch):
        copy = self.folder / "copy"
        (copy / "rtl").mkdir(parents=True)
        shutil.copy(ROOT / "rtl" / "wake_sequencer.sv", copy / "rtl")
        with patch.open() as stream:
            result = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(copy)],
                                    stdin=stream, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return copy / "rtl" / "wake_sequencer.sv"

    def test_product_passes(self):
        result = run_bench(self.folder / "run")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"failures": 0, "unknown_outputs": 0})
        for corner in sequencer.CORNERS:
            self.assertIn(f"{corner}: 0 failures in sequencer_tb", result.stdout)

    def test_narrow_counter_fails(self):
        rtl = self.patched_rtl(FAULT)
        result = run_bench(self.folder / "run", "--rtl", str(rtl))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(figures(result.stdout)["failures"], 0)
        # READY early by the count alone shows at every corner
        for corner in sequencer.CORNERS:
            self.assertIn(f"{corner} sequencer_tb: failure at", result.stdout)
            self.assertRegex(result.stdout, r"not on edge \d+")

    def test_sequencer_without_reset_clear_fails(self):
        rtl = self.folder / "no_reset.sv"
        text = (ROOT / "rtl" / "wake_sequencer.sv").read_text()
        self.assertIn("assign clear_n = rst_n & en;", text)
        rtl.write_text(text.replace("assign clear_n = rst_n & en;", "assign clear_n = en;"))
        result = run_bench(self.folder / "run", "--rtl", str(rtl))
        self.assertEqual(result.returncode, 0, result.stderr)
        counts = figures(result.stdout)
        self.assertGreater(counts["failures"], 0)
        self.assertGreater(counts["unknown_outputs"], 0)

    def test_build_failure_is_an_error(self):
        rtl = self.folder / "broken.sv"
        rtl.write_text((ROOT / "rtl" / "wake_sequencer.sv").read_text().replace("endmodule", ""))
        result = run_bench(self.folder / "run", "--rtl", str(rtl))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog failed", result.stderr)
        self.assertEqual(figures(result.stdout), {})

    def test_missing_source_is_an_error(self):
        result = run_bench(self.folder / "run", "--rtl", str(self.folder / "none.sv"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})

    def test_no_folder_is_an_error(self):
        result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, capture_output=True, text=True,
                                env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})


if __name__ == "__main__":
    unittest.main()
