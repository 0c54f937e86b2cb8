#==============================================================================
# test_faults.py
# Planted fault patches apply cleanly and say what they are
#==============================================================================

import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


class Patches(unittest.TestCase):

    def test_faults_exist(self):
        self.assertTrue(FAULTS, "no planted fault in tests/faults")

    def test_first_lines_say_deliberate_test_bug(self):
        for patch in FAULTS:
            opening = " ".join(patch.read_text().splitlines()[:3]).lower()
            self.assertIn("deliberate test bug", opening, patch.name)

    def test_apply_without_fuzz(self):
        # A patch that needs fuzz can land on the wrong lines once the
        # circuit moves, so it must apply exactly
        for patch in FAULTS:
            with patch.open() as stream:
                result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-d", str(ROOT)],
                                        stdin=stream, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, f"{patch.name}: {result.stdout}{result.stderr}")


if __name__ == "__main__":
    unittest.main()
