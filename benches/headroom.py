#!/usr/bin/env python3
#==============================================================================
# headroom.py
# Saturation margin of every transistor at one operating point
#==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist
import trim_search as search

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "teal_anchor.spice"
QUANTITIES = ("vds", "vdsat", "id")

# A device with under 20 mV across it is a closed switch or an idle clamp,
# and one with under 1 nA is off. Both are meant to leave saturation, so
# they are listed but not judged, as are the inner members of a series stack.
SWITCH_VDS = 0.02
OFF_ID = 1e-9
MIN_MARGIN = 0.050
ROLES = ("stack", "switch", "off")


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def write_deck(folder, header, cells, top, devices):
    prints = []
    for path, *_ in devices:
        prints += [f"print @{path}[{quantity}]" for quantity in QUANTITIES]
    deck = folder / "headroom_bench.sp"
    deck.write_text("\n".join([
        "headroom bench",
        f".include {header}",
        f".include {cells}",
        f".include {top}",
        "vsupply vdd 0 dc {vdd}",
        "ven     en_drive 0 dc {vdd}",
        "ren     en_drive en 1k",
        "vtrim   t3_drive 0 dc {vdd}",
        "rtrim3  t3_drive t3 1k",
        "rtrim0  t0 0 1k",
        "rtrim1  t1 0 1k",
        "rtrim2  t2 0 1k",
        "xdut vdd 0 en t0 t1 t2 t3 vref teal_anchor",
        "cload vref 0 1p",
        # At the default reltol of 1e-3 the operating point of the released
        # start-up stops with its OK node 6 mV above VDD and 160 nA through
        # the closed switch xmokc with nowhere to go; 1e-5 settles it.
        ".option reltol=1e-5",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vref)",
        *prints,
        ".endc",
        ".end",
        "",
    ]))
    return deck


#------------------------------------------------------------------------------
# Margins
#------------------------------------------------------------------------------

def margin(vds, vdsat):
    """VDS - VDSsat in volts, positive when the device is saturated.

    The kit's BSIM4 devices report VDS and VDSsat normalised to the device
    type, so both are positive for a saturated PMOS as for an NMOS. A device
    run with drain and source swapped shows a negative VDS, and its
    magnitude is compared.
    """
    if vdsat < 0:
        raise search.MeasureError(f"negative VDSsat: {vdsat}")
    return abs(vds) - vdsat


def margins(devices, text, inner=()):
    rows = []
    for path, _, model, *_ in devices:
        values = {}
        for quantity in QUANTITIES:
            found = search.parse_values(text, f"@{path}[{quantity}]")
            if len(found) != 1:
                raise search.MeasureError(f"{path}: expected one {quantity}, got {found}")
            values[quantity] = found[0]
        rows.append({
            "device": path,
            "model": model,
            "vds": values["vds"],
            "vdsat": values["vdsat"],
            "id": values["id"],
            "margin": margin(values["vds"], values["vdsat"]),
            "role": role(path, values, inner),
        })
    return sorted(rows, key=lambda row: row["margin"])


def role(path, values, inner):
    if path in inner:
        return "stack"
    if abs(values["vds"]) < SWITCH_VDS:
        return "switch"
    if abs(values["id"]) < OFF_ID:
        return "off"
    return ""


def worst_margin(rows):
    judged = [row["margin"] for row in rows if not row["role"]]
    if not judged:
        raise search.MeasureError("no device is judged")
    return min(judged)


def short_name(path):
    parts = path.split(".")
    return ".".join(parts[2:-1])


#------------------------------------------------------------------------------
# Summary of recorded runs
#------------------------------------------------------------------------------

def read_record(text, point):
    """Operating point, worst judged device and its margin of one run's output."""
    condition, worst, rows = None, None, []
    for line in text.splitlines():
        if line.startswith("# corner "):
            condition = line[len("# corner "):].strip()
        elif line.startswith("# x"):
            fields = line[2:].split()
            if len(fields) not in (6, 7) or (len(fields) == 7 and fields[6] not in ROLES):
                raise search.MeasureError(f"{point}: unreadable device row {line!r}")
            try:
                margin_v = float(fields[5])
            except ValueError:
                raise search.MeasureError(f"{point}: unreadable margin in {line!r}") from None
            if not math.isfinite(margin_v):
                raise search.MeasureError(f"{point}: margin is not a number in {line!r}")
            rows.append((fields[0], margin_v, len(fields) == 6))
        elif line.startswith("worst_margin_v"):
            found = search.parse_values(line, "worst_margin_v")
            if len(found) != 1:
                raise search.MeasureError(f"{point}: unreadable {line!r}")
            worst = found[0]
    if worst is not None and not math.isfinite(worst):
        raise search.MeasureError(f"{point}: worst margin is not a number")
    if condition is None or worst is None:
        raise search.MeasureError(f"{point}: no operating point or no worst margin in the record")
    judged = [row for row in rows if row[2]]
    if not judged:
        raise search.MeasureError(f"{point}: no judged device in the record")
    device, margin_v, _ = min(judged, key=lambda row: row[1])
    # The table rounds to 1 mV, the figure to 0.1 mV
    if abs(margin_v - worst) > 0.0006:
        raise search.MeasureError(f"{point}: worst row {device} at {margin_v} V disagrees with {worst} V")
    return {"point": point, "condition": condition, "device": device, "margin": worst}


def summary(records):
    """Table lines, worst first, and whether every point keeps MIN_MARGIN."""
    if not records:
        raise search.MeasureError("no headroom record")
    ordered = sorted(records, key=lambda record: record["margin"])
    lines = [f"{'point':18s} {'worst judged device':24s} {'margin mV':>9s}  condition"]
    for record in ordered:
        lines.append(f"{record['point']:18s} {record['device']:24s} {1e3 * record['margin']:9.1f}  "
                     f"{record['condition']}")
    passed = ordered[0]["margin"] >= MIN_MARGIN
    lines.append(f"worst_margin_v = {ordered[0]['margin']:.4f}")
    lines.append(f"headroom {'met' if passed else 'MISSED'}: every judged device "
                 f"{'keeps' if passed else 'must keep'} at least {1e3 * MIN_MARGIN:.0f} mV")
    return lines, passed


def summarise(paths):
    try:
        records = [read_record(Path(path).read_text(), Path(path).parent.name) for path in paths]
        lines, passed = summary(records)
    except (OSError, search.MeasureError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def main():
    if sys.argv[1:2] == ["--summary"]:
        return summarise(sys.argv[2:])

    inputs = netlist.command_inputs("headroom")
    if inputs is None:
        return 2
    folder, header, cells = inputs

    try:
        text = Path(cells).read_text() + "\n" + TOP.read_text()
        devices = netlist.transistors(text, "teal_anchor", "xdut", with_nets=True)
        if not devices:
            raise search.MeasureError("no kit transistor found below teal_anchor")
        deck = write_deck(folder, header, cells, TOP, devices)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                capture_output=True, timeout=600)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise search.MeasureError(f"ngspice exited with {result.returncode}")
        vref = search.parse_values(result.stdout, "v(vref)")
        if len(vref) != 1:
            raise search.MeasureError(f"expected one VREF, got {vref}")
        rows = margins(devices, result.stdout, netlist.stacked(devices))
    except (search.MeasureError, netlist.NetlistError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    print(f"# corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {os.environ.get('SIGNOFF_VDD', '?')} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C, VREF {1e3 * vref[0]:.2f} mV")
    print(f"# {'device':32s} {'model':28s} {'VDS':>8s} {'VDSsat':>8s} {'ID nA':>9s} {'margin':>8s}")
    for row in rows:
        note = f"  {row['role']}" if row["role"] else ""
        print(f"# {short_name(row['device']):32s} {row['model']:28s} {row['vds']:8.3f} {row['vdsat']:8.3f} "
              f"{1e9 * row['id']:9.1f} {row['margin']:8.3f}{note}")
    print(f"worst_margin_v = {worst_margin(rows):.4f}")
    print(f"vref_mv = {1e3 * vref[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
