#==============================================================================
# netlist.py
# SPICE hierarchy walk to the kit's transistors
#==============================================================================

import re


class NetlistError(ValueError):
    pass


KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")


def logical_lines(text):
    """Lines with comments removed and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Instance lines of every subcircuit, by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {fields[1]}")
            if len(fields) < 2:
                raise NetlistError("a .subckt without a name")
            current = fields[1].lower()
            found[current] = []
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and word.startswith("x"):
            found[current].append(fields)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def _target(fields):
    names = [field for field in fields[1:] if "=" not in field]
    if not names:
        raise NetlistError(f"instance without a subcircuit: {' '.join(fields)}")
    return names[-1].lower()


def transistors(text, top, prefix):
    """(path, polarity, model) of every kit MOS below the top subcircuit.

    The path is the ngspice device name, such as
    m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt.
    """
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(cell, path, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy deeper than 20 levels at {cell}")
        for fields in cells[cell]:
            target = _target(fields)
            instance = f"{path}.{fields[0].lower()}"
            match = KIT_MOS.match(target)
            if match:
                found.append((f"m{instance}.m{target}", match.group(1), target))
            elif target in cells:
                walk(target, instance, depth + 1)

    walk(top.lower(), "." + prefix.lower(), 0)
    return found
