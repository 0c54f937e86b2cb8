#!/usr/bin/env python3
#==============================================================================
# trim_record.py
# Summary of a many-sample trim run
#==============================================================================

import math
import re
import sys
from pathlib import Path

END_CODES = (0, 15)
BAND_PCT = 1.5
FIGURES = ("trim_code", "vref_error_pct", "vref_nominal_pct")
LINE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(ValueError):
    pass


#------------------------------------------------------------------------------
# Sample logs
#------------------------------------------------------------------------------

def read_sample(path):
    """Figures that the trim bench printed for one sample."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"no log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if line.startswith("codes in mV:") or not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise RecordError(f"{path}: unreadable line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: not a number in {line!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: not finite in {line!r}")
        figures[match.group(1)] = value
    for name in FIGURES:
        if name not in figures:
            raise RecordError(f"{path}: no {name}")
    return figures


def sample_logs(folder):
    """command.log of every sample folder, in sample order."""
    folder = Path(folder)
    pattern = re.compile(r"_sample_(\d+)$")
    found = []
    for child in folder.iterdir() if folder.is_dir() else []:
        match = pattern.search(child.name)
        if match and child.is_dir():
            found.append((int(match.group(1)), child / "command.log"))
    if not found:
        raise RecordError(f"no sample folders under {folder}")
    return [log for _, log in sorted(found)]


#------------------------------------------------------------------------------
# Summary
#------------------------------------------------------------------------------

def summarise(samples):
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} samples, a spread needs two or more")
    nominal = [sample["vref_nominal_pct"] for sample in samples]
    average = sum(nominal) / len(nominal)
    sigma = math.sqrt(sum((value - average) ** 2 for value in nominal) / (len(nominal) - 1))
    errors = [sample["vref_error_pct"] for sample in samples]
    worst = max(range(len(errors)), key=lambda index: errors[index])
    return {
        "samples": len(samples),
        "sigma_pct": sigma,
        "worst_error_pct": errors[worst],
        "worst_sample": worst + 1,
        "end_codes": sum(1 for sample in samples if round(sample["trim_code"]) in END_CODES),
        "outside_band": sum(1 for error in errors if error > BAND_PCT),
    }


def main(arguments):
    if len(arguments) != 1:
        print("trim_record: name the trim bench's run folder (spec/trim)", file=sys.stderr)
        return 2
    try:
        samples = [read_sample(log) for log in sample_logs(arguments[0])]
        summary = summarise(samples)
    except RecordError as error:
        print(f"trim_record: {error}", file=sys.stderr)
        return 1
    print(f"samples = {summary['samples']}")
    print(f"sigma_pct = {summary['sigma_pct']:.4f}")
    print(f"worst_error_pct = {summary['worst_error_pct']:.4f}")
    print(f"worst_sample = {summary['worst_sample']}")
    print(f"end_codes = {summary['end_codes']}")
    print(f"outside_band = {summary['outside_band']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
