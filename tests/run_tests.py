#!/usr/bin/env python3
#==============================================================================
# run_tests.py
# Runs the project's own tests and lists misses
#==============================================================================

import sys
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
MISSES = TESTS / "misses.txt"


def listed_misses():
    if not MISSES.exists():
        return set()
    names = set()
    for line in MISSES.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.add(line)
    return names


def flatten(suite):
    for item in suite:
        if isinstance(item, unittest.TestSuite):
            yield from flatten(item)
        else:
            yield item


def main():
    suite = unittest.defaultTestLoader.discover(str(TESTS), pattern="test_*.py", top_level_dir=str(TESTS))
    cases = list(flatten(suite))
    if not cases:
        print("run_tests: no test found")
        return 1

    result = unittest.TextTestRunner(verbosity=2).run(unittest.TestSuite(cases))
    misses = listed_misses()
    failed = [test.id() for test, _ in result.failures + result.errors]
    unlisted = [name for name in failed if name not in misses]
    passed = result.testsRun - len(failed)

    # Listed misses are known failures that stay in and are printed, and do
    # not fail the run. A listed test that passes must be taken off the list.
    for name in sorted(set(failed) & misses):
        print(f"listed miss: {name}")
    stale = sorted(name for name in misses if name not in failed)
    for name in stale:
        print(f"listed miss now passes or is missing, take it off tests/misses.txt: {name}")

    print(f"{passed} passed, {len(failed)} failed")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
