#==============================================================================
# test_sequencer_cosim.py
# READY count of the sequencer in d_cosim behind the benches' bridges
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

import waveform

CASE = ROOT / "tests" / "cases" / "sequencer_cosim.sp"
BRIDGE = re.compile(r"in_low=\{vdd/2\} in_high=\{vdd/2\}")
STEPS = ("50n", "20n", "5n")

# EN crosses half VDD at 5.0025 us and CLK first rises after it at 5.5 us
EN_RISE = 5.0025e-6
FIRST_EDGE = 5.5025e-6


def deck_text(path):
    """The deck with its includes read in, as the sign-off command reads it."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        lines += deck_text(path.parent / match[1]).splitlines() if match else [line]
    return "\n".join(lines) + "\n"


def run_case(test, step, bridge=None):
    """READY's rise and its count of CLK edges from one run of the case."""
    for tool in ("ngspice", "make", "iverilog"):
        if shutil.which(tool) is None:
            test.fail(f"{tool} is not on PATH, so the sequencer cannot be co-simulated")
    built = subprocess.run(["make", "-C", str(ROOT), "rtl"], capture_output=True, text=True)
    test.assertEqual(built.returncode, 0, f"make rtl failed: {built.stdout}{built.stderr}")

    text, count = re.subn(r"(?m)^\.param step = \S+$", f".param step = {step}", deck_text(CASE))
    test.assertEqual(count, 1, "the case has no single step parameter")
    if bridge:
        text, count = BRIDGE.subn(bridge, text)
        test.assertEqual(count, 1, "the bridge include has no single half-supply threshold")

    with tempfile.TemporaryDirectory() as folder:
        # ngspice lowers the case of a path in sim_args, so the build folder
        # is linked into the run folder and named from there
        (Path(folder) / "build").symlink_to(ROOT / "build")
        (Path(folder) / "case.sp").write_text(text.replace("$ROOT", "."))
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
        test.assertEqual(result.returncode, 0, f"ngspice at {step}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
        table = waveform.read_table(Path(folder) / "sequencer_cosim.txt", ["v(vdd)", "v(clk)", "v(en)", "v(ready)"])

    time, half = table["time"], table["v(vdd)"][-1] / 2
    release = waveform.crossings(time, table["v(en)"], half, rising=True)
    test.assertEqual(len(release), 1, f"EN rose {len(release)} times at {step}")
    rise = waveform.first_crossing(time, table["v(ready)"], half, True, release[0])
    if rise is None:
        raise waveform.MeasureError(f"READY never rose at {step}")
    clock = waveform.crossings(time, table["v(clk)"], half, rising=True)
    edges = waveform.ready_edges(clock, release[0], rise, waveform.settle_cycles(), f"the case at {step}")
    return release[0], rise, edges


class SequencerCosim(unittest.TestCase):

    def test_ready_count_at_every_step(self):
        cycles = waveform.settle_cycles()
        for step in STEPS:
            release, rise, edges = run_case(self, step)
            self.assertAlmostEqual(release, EN_RISE, delta=1e-9)
            self.assertEqual(edges, cycles + 3, step)
            # Bridge and d_cosim delays put READY a few ns after its edge
            last_edge = FIRST_EDGE + (cycles + 2) * 1e-6
            self.assertGreater(rise, last_edge, step)
            self.assertLess(rise, last_edge + 20e-9, step)

    def test_two_level_band_is_caught(self):
        for step in STEPS:
            with self.assertRaises(waveform.MeasureError, msg=step):
                run_case(self, step, bridge="in_low=0.6 in_high=1.0")


if __name__ == "__main__":
    unittest.main()
