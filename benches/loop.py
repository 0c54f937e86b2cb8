#!/usr/bin/env python3
#==============================================================================
# loop.py
# Loop gain of the macro broken at VG, double injection
#==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import KIT_MOS, NetlistError, command_inputs, logical_lines, subcircuit_span

ROOT = Path(__file__).resolve().parent.parent
TOP = "teal_anchor"
TOP_SCHEMATIC = ROOT / "circuits" / "teal_anchor.spice"
SPLIT = "teal_anchor_loop"
BREAK_NET = "vg"
AMP_SIDE = "LOOP_AMP"
CORE_SIDE = "LOOP_CORE"
FIGURES = ("phase_margin_deg", "ugf_khz", "loop_gain_db")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LoopError(ValueError):
    pass


#------------------------------------------------------------------------------
# Netlist split
#------------------------------------------------------------------------------

def _nodes(fields):
    """Node fields of an instance line, without its subcircuit and parameters."""
    names = [field for field in fields[1:] if "=" not in field]
    return names[:-1], names[-1]


def split_top(text):
    """A copy of the top with VG cut in two, as subcircuit teal_anchor_loop.

    The core side keeps the mirror gates: in a schematic the bandgap_core
    instance, in a flat extraction every MOS gate on VG. Everything else on
    VG (the amplifier output, CC, the clamps and their wiring) stays on the
    amplifier side. Both sides become ports, after the top's own.
    """
    lines = logical_lines(text)
    try:
        start, stop, ports = subcircuit_span(lines, TOP)
    except NetlistError as error:
        raise LoopError(str(error)) from error
    if BREAK_NET in (port.lower() for port in ports):
        raise LoopError("VG is a port of the top, so it cannot be cut inside it")

    body, to_core, to_amp = [], 0, 0
    for line in lines[start + 1:stop]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            renamed = [AMP_SIDE if field.lower() == BREAK_NET else field for field in fields]
            to_amp += sum(1 for field in fields if field.lower() == BREAK_NET)
            body.append(" ".join(renamed))
            continue
        nodes, target = _nodes(fields)
        core = target.lower() == "bandgap_core"
        mos = KIT_MOS.match(target.lower()) is not None
        renamed = [fields[0]]
        for position, node in enumerate(nodes):
            if node.lower() != BREAK_NET:
                renamed.append(node)
            elif core or (mos and position == 1):
                renamed.append(CORE_SIDE)
                to_core += 1
            else:
                renamed.append(AMP_SIDE)
                to_amp += 1
        renamed += [target] + [field for field in fields[1:] if "=" in field]
        body.append(" ".join(renamed))

    if to_core == 0:
        raise LoopError("no mirror gate or core instance found on VG")
    if to_amp == 0:
        raise LoopError("nothing left on the amplifier side of VG")

    split = [f".subckt {SPLIT} {' '.join(ports)} {AMP_SIDE} {CORE_SIDE}"] + body + [f".ends {SPLIT}"]
    return "\n".join(lines + [""] + split) + "\n"


def cells_with_top(text):
    """The cell netlist, with the top's schematic added where the leaves alone are listed."""
    if any(line.split()[0].lower() == ".subckt" and line.split()[1].lower() == TOP for line in logical_lines(text)):
        return text
    own = [line for line in logical_lines(TOP_SCHEMATIC.read_text()) if not line.lower().startswith(".include")]
    return text + "\n" + "\n".join(own) + "\n"


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def deck_text(header, netlist):
    return f"""loop bench
.include {header}
.include {netlist}

* Supply and logic drivers, code 1000
vsupply  vdd        0     dc {{vdd}}
ven      en_drive   0     dc {{vdd}}
ren      en_drive   en    1k
vtrim0   t0_drive   0     dc 0
rtrim0   t0_drive   t0    1k
vtrim1   t1_drive   0     dc 0
rtrim1   t1_drive   t1    1k
vtrim2   t2_drive   0     dc 0
rtrim2   t2_drive   t2    1k
vtrim3   t3_drive   0     dc {{vdd}}
rtrim3   t3_drive   t3    1k

* Macro with VG cut, amplifier side vga, core side vgc
xdut     vdd 0 en t0 t1 t2 t3 vref vga vgc {SPLIT}
cload    vref 0 1p

* Both sources are zero at DC, so the operating point is the closed loop
vinject  vgc        vga   dc 0 ac 0
iinject  0          vgc   dc 0 ac 0

* The core also balances with no current, so the operating point is
* steered onto the working state
.nodeset v(vgc)={{vdd-0.7}} v(vga)={{vdd-0.7}} v(xdut.vx)=0.7 v(vref)=0.6

.control
set num_threads=1
save v(vga) v(vgc) i(vinject)
op
print v(vref)

alter vinject ac = 1
alter iinject ac = 0
ac dec 20 1 100meg

alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 100meg

* Middlebrook's two return ratios combine into the loop gain
let tv    = -ac1.v(vga)/ac1.v(vgc)
let ti    = i(vinject)/(1 - i(vinject))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb   = db(tloop)
let tph   = 180/pi*cph(tloop)

meas ac loop_ugf   when tdb=0
meas ac loop_phase find tph when tdb=0
let loop_gain_db     = tdb[0]
let ugf_khz          = loop_ugf/1e3
let phase_margin_deg = 180 + loop_phase
print phase_margin_deg ugf_khz loop_gain_db
.endc
.end
"""


def read_figures(text):
    """The loop figures that the deck printed, each once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in found:
            raise LoopError(f"{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LoopError(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise LoopError(f"not finite: {line.strip()!r}")
        found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LoopError(f"no {', '.join(missing)} in the ngspice output")
    return found


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def main():
    inputs = command_inputs("loop")
    if inputs is None:
        return 2
    folder, header, netlist = inputs
    try:
        split = folder / "loop_cells.spice"
        split.write_text(split_top(cells_with_top(Path(netlist).read_text())))
        deck = folder / "loop_bench.sp"
        deck.write_text(deck_text(header, split.name))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise LoopError(f"ngspice exited with {result.returncode}")
        figures = read_figures(result.stdout)
    except (LoopError, NetlistError, OSError) as error:
        print(f"loop: {error}; see {folder / 'ngspice.log'}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
