#==============================================================================
# test_flow.py
# Tests of the flow bench's report reading
#==============================================================================

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow

# Hand-written in the form of the flow's own files: the final report, the
# detailed routing log and the per-corner slack report of the final stage
CASES = ROOT / "tests" / "cases" / "flow"
CORNER_SLACK = (CASES / "corner_slack.rpt").read_text()
CORNER_SLACK_SWAPPED = (CASES / "corner_slack_swapped.rpt").read_text()
FINISH = (CASES / "finish.rpt").read_text()
ROUTE_LOG = (CASES / "route_log.txt").read_text()
ROUTE_VIOLATIONS = (CASES / "route_violations_log.txt").read_text()


def make_run(folder, corner_slack=CORNER_SLACK, finish=FINISH, route_log=ROUTE_LOG,
             route_drc="", antennas=""):
    """A run folder in the flow's layout; a None file is left out."""
    contents = {"corner_slack": corner_slack, "finish": finish, "route_log": route_log,
                "route_drc": route_drc, "antennas": antennas}
    for key, path in flow.run_files(folder).items():
        if contents[key] is not None:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(contents[key])
    return Path(folder)


class RunFolderTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def figures(self, **files):
        return flow.figures(make_run(self.folder.name, **files))


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

class KnownAnswerTest(RunFolderTest):

    def test_clean_run(self):
        values = self.figures()
        self.assertAlmostEqual(values["setup_slack_ns"], 797.6701, places=4)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.1925, places=4)
        self.assertEqual(values["drc_violations"], 0)
        self.assertEqual(values["antenna_violations"], 0)
        self.assertAlmostEqual(values["hold_slack_slow_ns"], 0.5406, places=4)
        self.assertAlmostEqual(values["setup_slack_fast_ns"], 799.1472, places=4)

    def test_last_routing_pass_counts(self):
        values = self.figures(route_log=ROUTE_VIOLATIONS, route_drc="listing", antennas="listing")
        self.assertEqual(values["drc_violations"], 4)
        self.assertEqual(values["antenna_violations"], 2)
        self.assertEqual(values["antenna_pin_violations"], 3)

    def test_negative_slack_keeps_its_sign(self):
        text = CORNER_SLACK.replace("fast     hold   0.1925", "fast     hold   -0.0312")
        self.assertAlmostEqual(self.figures(corner_slack=text)["hold_slack_ns"], -0.0312, places=4)

    def test_bench_prints_figures(self):
        make_run(self.folder.name)
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(flow.main([self.folder.name]), 0)
        lines = output.getvalue().splitlines()
        self.assertIn("setup_slack_ns = 797.6701", lines)
        self.assertIn("hold_slack_ns = 0.1925", lines)
        self.assertIn("drc_violations = 0", lines)
        self.assertIn("antenna_violations = 0", lines)


#------------------------------------------------------------------------------
# Worst of two corners
#------------------------------------------------------------------------------

class WorstCornerTest(RunFolderTest):

    def test_setup_slow_hold_fast(self):
        values = self.figures()
        self.assertEqual(values["setup_slack_ns"], values["setup_slack_slow_ns"])
        self.assertEqual(values["hold_slack_ns"], values["hold_slack_fast_ns"])

    def test_setup_fast_hold_slow(self):
        values = self.figures(corner_slack=CORNER_SLACK_SWAPPED,
                              finish=FINISH.replace("797.67", "10.25"))
        self.assertAlmostEqual(values["setup_slack_ns"], 10.25, places=4)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.08, places=4)

    def test_corner_order_in_report(self):
        lines = CORNER_SLACK_SWAPPED.splitlines()
        text = "\n".join([lines[0]] + lines[3:] + lines[1:3]) + "\n"
        values = self.figures(corner_slack=text, finish=FINISH.replace("797.67", "10.25"))
        self.assertAlmostEqual(values["setup_slack_ns"], 10.25, places=4)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.08, places=4)


#------------------------------------------------------------------------------
# Missing and garbled reports
#------------------------------------------------------------------------------

class FailureTest(RunFolderTest):

    def assertFails(self, **files):
        with self.assertRaises(flow.FlowError):
            self.figures(**files)

    def test_missing_reports(self):
        for name in ("corner_slack", "finish", "route_log", "route_drc", "antennas"):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(flow.FlowError):
                    flow.figures(make_run(folder, **{name: None}))

    def test_empty_slack_report(self):
        self.assertFails(corner_slack="")

    def test_garbled_slack(self):
        self.assertFails(corner_slack=CORNER_SLACK.replace("0.1925", "n/a"))
        self.assertFails(corner_slack=CORNER_SLACK.replace("0.1925", "nan"))
        self.assertFails(corner_slack=CORNER_SLACK + "slow hold\n")

    def test_missing_or_repeated_corner(self):
        lines = CORNER_SLACK.splitlines()
        self.assertFails(corner_slack="\n".join(lines[:3]) + "\n")
        self.assertFails(corner_slack=CORNER_SLACK + lines[4] + "\n")
        self.assertFails(corner_slack=CORNER_SLACK.replace("fast ", "typ  "))

    def test_stock_report_disagrees(self):
        self.assertFails(finish=FINISH.replace("797.67", "798.67"))
        self.assertFails(finish=FINISH.replace("worst slack max 797.67", "worst slack max"))

    def test_route_log_without_counts(self):
        self.assertFails(route_log="")
        self.assertFails(route_log=ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
        self.assertFails(route_log="\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line))
        self.assertFails(route_log="\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line))

    def test_listing_beside_zero_count(self):
        self.assertFails(route_drc="violation listing")
        self.assertFails(antennas="violation listing")

    def test_failed_flow_fails_the_bench(self):
        script = Path(self.folder.name) / "failing_flow.sh"
        script.write_text("#!/bin/sh\nexit 3\n")
        script.chmod(0o755)
        errors = io.StringIO()
        with mock.patch.object(flow, "SCRIPT", script), \
             mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder.name}), redirect_stderr(errors):
            self.assertEqual(flow.main([]), 1)
        self.assertIn("exit code 3", errors.getvalue())

    def test_no_run_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        with mock.patch.dict(os.environ, environment, clear=True), redirect_stderr(io.StringIO()):
            self.assertEqual(flow.main([]), 1)


if __name__ == "__main__":
    unittest.main()
