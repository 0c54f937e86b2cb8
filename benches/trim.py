#!/usr/bin/env python3
#==============================================================================
# trim.py
# Trim bench: code search and VREF over temperature, supply
#==============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_search as search
from netlist import command_inputs

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "teal_anchor.spice"

NOMINAL_MV = 600.0
NOMINAL_CODE = 0b1000

# The code is chosen at 27 C and 1.8 V, where VREF sits near the top of its
# temperature bow. Aiming half the typical bow above 600 mV centres the bow
# in the band. The bow is the tc bench's figure at tt (see the datasheet).
TYPICAL_BOW_MV = 0.7
TARGET_MV = NOMINAL_MV + TYPICAL_BOW_MV / 2

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
SWEEP = "dc temp -40 85 5"
MARKER = "@@teal_anchor_done@@"
COMMAND_LIMIT = 400


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def write_deck(folder, header, netlist, top):
    deck = folder / "trim_bench.sp"
    deck.write_text(f"""trim bench
.include {header}
.include {netlist}
.include {top}

* Supply and logic drivers
vsupply vdd 0 dc {TRIM_VDD}
ven     en_drive 0 dc {TRIM_VDD}
ren     en_drive en 1k
vtrim0  t0_drive 0 dc 0
rtrim0  t0_drive t0 1k
vtrim1  t1_drive 0 dc 0
rtrim1  t1_drive t1 1k
vtrim2  t2_drive 0 dc 0
rtrim2  t2_drive t2 1k
vtrim3  t3_drive 0 dc 0
rtrim3  t3_drive t3 1k

* Macro and its gate load
xdut vdd 0 en t0 t1 t2 t3 vref teal_anchor
cload vref 0 1p
.end
""")
    return deck


#------------------------------------------------------------------------------
# ngspice session
#------------------------------------------------------------------------------

class Session:
    """One ngspice process for one sample, so that its mismatch holds."""

    def __init__(self, deck, log):
        self.log = log
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=deck.parent, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.commands = 0
        self.ask(["set num_threads=1", f"source {deck.name}"])

    def ask(self, commands):
        self.commands += len(commands)
        if self.commands > COMMAND_LIMIT:
            raise search.MeasureError("ngspice session exceeded its command count")
        for command in commands + [f"echo {MARKER}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise search.MeasureError("ngspice ended before answering")
            self.log.write(line)
            if line.strip() == MARKER:
                break
            lines.append(line)
        text = "".join(lines)
        bad = failure(text)
        if bad:
            raise search.MeasureError(f"ngspice reported '{bad}'")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()


FATAL = ("Error", "error:", "Timestep too small", "iteration limit reached", "aborted")


def failure(text):
    """The first message of an ngspice answer that ends a sample, or None.

    A singular matrix at one point of a sweep is where ngspice turns to gmin
    and source stepping. It ends the sample only if no stepping completes
    after it; once one does, the point's solution is a converged one.
    """
    for bad in FATAL:
        if bad in text:
            return bad
    waiting = False
    for line in text.lower().splitlines():
        if "singular matrix" in line:
            waiting = True
        elif waiting and "stepping completed" in line:
            waiting = False
        elif waiting and "source stepping failed" in line:
            return "singular matrix"
    return "singular matrix" if waiting else None


def drive_logic(vdd, code):
    commands = [f"alter vsupply dc={vdd}", f"alter ven dc={vdd}"]
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0
        commands.append(f"alter vtrim{bit} dc={level}")
    return commands


def vref_at(session, vdd, code, temp):
    commands = ["destroy all", f"option temp={temp}"] + drive_logic(vdd, code)
    commands += ["op", "print v(vref)"]
    values = search.parse_values(session.ask(commands), "v(vref)")
    if len(values) != 1:
        raise search.MeasureError(f"code {code}: expected one VREF, got {values}")
    return values[0]


def vref_sweep(session, folder, vdd, code):
    table = folder / f"sweep_{vdd:.2f}.txt"
    if table.exists():
        table.unlink()
    commands = ["destroy all"] + drive_logic(vdd, code)
    commands += [SWEEP, "set wr_singlescale", f"wrdata {table.name} v(vref)"]
    session.ask(commands)
    if not table.exists():
        raise search.MeasureError(f"no sweep table at {vdd} V")
    return read_sweep(table.read_text())


def read_sweep(text):
    temps, values = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise search.MeasureError(f"unreadable sweep line: {line!r}")
        temps.append(float(fields[0]))
        values.append(float(fields[1]))
    expected = len(range(-40, 86, 5))
    if len(values) != expected or abs(temps[0] + 40) > 1e-6 or abs(temps[-1] - 85) > 1e-6:
        raise search.MeasureError(f"sweep covers {len(values)} points, expected {expected} from -40 to 85 C")
    return values


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def measure(folder, header, netlist, top=TOP):
    deck = write_deck(folder, header, netlist, top)
    with open(folder / "ngspice.log", "w") as log:
        session = Session(deck, log)
        try:
            codes_mv = [1e3 * vref_at(session, TRIM_VDD, code, TRIM_TEMP) for code in range(search.CODES)]
            chosen = search.nearest_code(codes_mv, TARGET_MV)
            swept_mv = []
            for vdd in SUPPLIES:
                swept_mv += [1e3 * value for value in vref_sweep(session, folder, vdd, chosen)]
        finally:
            session.close()
    return {
        "codes_mv": codes_mv,
        "step_pct": search.step_pct(codes_mv),
        "range_pct": search.range_pct(codes_mv),
        "trim_code": chosen,
        "vref_trim_mv": codes_mv[chosen],
        "vref_nominal_pct": 100 * codes_mv[NOMINAL_CODE] / NOMINAL_MV,
        "vref_min_mv": min(swept_mv),
        "vref_max_mv": max(swept_mv),
        "vref_error_pct": search.worst_error_pct(swept_mv, NOMINAL_MV),
    }


def main():
    inputs = command_inputs("trim")
    if inputs is None:
        return 2
    folder, header, netlist = inputs

    try:
        figures = measure(folder, header, netlist)
    except search.MeasureError as error:
        print(f"trim: {error}; see {folder / 'ngspice.log'}", file=sys.stderr)
        return 1

    print("codes in mV: " + " ".join(f"{value:.3f}" for value in figures["codes_mv"]))
    for name in ("step_pct", "range_pct", "vref_error_pct", "vref_nominal_pct", "vref_trim_mv",
                 "vref_min_mv", "vref_max_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"trim_code = {figures['trim_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
