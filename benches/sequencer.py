#!/usr/bin/env python3
#==============================================================================
# sequencer.py
# Sequencer testbench and reset test in Icarus
#==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model" / "teal_anchor_model.sv"
RTL = ROOT / "rtl" / "wake_sequencer.sv"

# Model parameters by corner, from the model bench on the extracted macro
# (signoff sim signoff/teal_anchor.toml model --corner CORNER -j 1, one run
# a corner, at commit ae36111). The ff_hot tail is a measured zero, so its
# BIAS_TAU_NS is the model's default and has no effect.
CORNERS = {
    "tt":      {"DELAY_NS": 2152.4, "SLEW_V_PER_US": 0.072737, "TAU_NS": 841.35,
                "BIAS_ERROR": 0.0046469, "BIAS_TAU_NS": 6476.4},
    "ss_cold": {"DELAY_NS": 4059.5, "SLEW_V_PER_US": 0.054871, "TAU_NS": 668.92,
                "BIAS_ERROR": 0.052273, "BIAS_TAU_NS": 4505.9},
    "ff_hot":  {"DELAY_NS": 1324.5, "SLEW_V_PER_US": 0.068261, "TAU_NS": 1020.2,
                "BIAS_ERROR": 0.0, "BIAS_TAU_NS": 5000.0},
}

# Testbenches and the counts that each prints last
TESTBENCHES = {
    "sequencer_tb":       ("failures",),
    "sequencer_reset_tb": ("failures", "unknown_outputs"),
}

NUMBER = r"(-?\d+(?:\.\d*)?)"
PARAMETERS = ("DELAY_NS", "SLEW_V_PER_US", "TAU_NS", "BIAS_ERROR", "BIAS_TAU_NS")
CORNER_LINE = re.compile(r"^model corner: " + ", ".join(f"{name} {NUMBER}" for name in PARAMETERS) + r"\b")


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

def read_counts(text, names):
    """Each named count, printed exactly once as 'name = N' with N a whole number."""
    counts = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=(.*)$", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"not a count: {line.strip()!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line")
    return counts


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("failure ")]


def check_corner(text, parameters):
    """The testbench must echo the corner that it was built with."""
    for line in text.splitlines():
        match = CORNER_LINE.match(line)
        if match:
            echoed = [float(value) for value in match.groups()]
            wanted = [parameters[name] for name in PARAMETERS]
            for got, want in zip(echoed, wanted):
                if abs(got - want) > 1e-6 * max(1.0, abs(want)):
                    raise BenchError(f"the model ran with {line.strip()!r}, not {wanted}")
            return
    raise BenchError("no model corner line")


#------------------------------------------------------------------------------
# Build and run
#------------------------------------------------------------------------------

def build(testbench, parameters, folder, rtl, name):
    target = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", testbench, "-o", str(target)]
    command += [f"-P{testbench}.{key}={value!r}" for key, value in parameters.items()]
    command += [str(BENCHES / f"{testbench}.sv"), str(MODEL), str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {(result.stdout + result.stderr).strip()}")
    return target


def run(target, folder, name):
    result = subprocess.run(["vvp", "-n", target.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {name}; see {folder / (name + '.log')}")
    return result.stdout


def run_testbench(testbench, corner, folder, rtl):
    name = f"{testbench}_{corner}"
    parameters = CORNERS[corner]
    text = run(build(testbench, parameters, folder, rtl, name), folder, name)
    try:
        counts = read_counts(text, TESTBENCHES[testbench])
        check_corner(text, parameters)
        failed = failure_lines(text)
        if len(failed) != counts["failures"]:
            raise BenchError(f"{counts['failures']} failures counted, {len(failed)} printed")
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return counts, failed


def measure(folder, rtl=RTL):
    totals = {"failures": 0, "unknown_outputs": 0}
    for corner in CORNERS:
        summary = []
        for testbench in TESTBENCHES:
            counts, failed = run_testbench(testbench, corner, folder, rtl)
            for line in failed:
                print(f"{corner} {testbench}: {line}")
            for key, value in counts.items():
                totals[key] += value
                summary.append(f"{value} {key.replace('_', ' ')} in {testbench}")
        print(f"{corner}: " + ", ".join(summary))
    return totals


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer testbench and reset test in Icarus")
    parser.add_argument("folder", nargs="?", help="work folder, by default $SIGNOFF_DIR")
    parser.add_argument("--rtl", default=str(RTL), help="sequencer source to test")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sequencer: SIGNOFF_DIR is not set and no folder is given", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rtl = Path(args.rtl).resolve()
    if not rtl.is_file():
        print(f"sequencer: no sequencer source at {rtl}", file=sys.stderr)
        return 1

    try:
        totals = measure(folder, rtl)
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
