#==============================================================================
# netlist.py
# SPICE hierarchy walk to the kit's transistors
#==============================================================================

import os
import re
import sys
from pathlib import Path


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


def subcircuit_span(lines, name):
    """Index of a subcircuit's .subckt line and of its .ends, and its ports."""
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name), None)
    if start is None:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    stop = next((index for index in range(start + 1, len(lines))
                 if lines[index].split()[0].lower() == ".ends"), None)
    if stop is None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    ports = [field for field in lines[start].split()[2:] if "=" not in field]
    return start, stop, ports


def _target(fields):
    names = [field for field in fields[1:] if "=" not in field]
    if not names:
        raise NetlistError(f"instance without a subcircuit: {' '.join(fields)}")
    return names[-1].lower()


def ports(text):
    """Port names of every subcircuit, by lower-case name."""
    found = {}
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            found[fields[1].lower()] = [field.lower() for field in fields[2:] if "=" not in field]
    return found


def transistors(text, top, prefix, with_nets=False):
    """(path, polarity, model) of every kit MOS below the top subcircuit.

    The path is the ngspice device name, such as
    m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt. With with_nets, each entry
    also carries its (drain, gate, source) nets by hierarchical name, with
    VDD and VSS kept global.
    """
    cells = subcircuits(text)
    pins = ports(text)
    if top.lower() not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def net(name, path, mapping):
        name = name.lower()
        if name in mapping:
            return mapping[name]
        if name in ("vdd", "vss", "0"):
            return name
        return f"{path}.{name}"

    def walk(cell, path, mapping, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy deeper than 20 levels at {cell}")
        for fields in cells[cell]:
            target = _target(fields)
            instance = f"{path}.{fields[0].lower()}"
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            match = KIT_MOS.match(target)
            if match:
                if len(nodes) != 4:
                    raise NetlistError(f"{instance}: a MOS needs four nodes")
                entry = (f"m{instance}.m{target}", match.group(1), target)
                if with_nets:
                    entry += (tuple(net(node, path, mapping) for node in nodes[:3]),)
                found.append(entry)
            elif target in cells:
                if len(nodes) != len(pins[target]):
                    raise NetlistError(f"{instance}: {len(nodes)} nodes for {len(pins[target])} ports of {target}")
                inner = {port: net(node, path, mapping) for port, node in zip(pins[target], nodes)}
                walk(target, instance, inner, depth + 1)

    top_ports = {port: port for port in pins[top.lower()]}
    walk(top.lower(), "." + prefix.lower(), top_ports, 0)
    return found


def stacked(devices):
    """Paths of devices that feed the source of a like device on the same gate.

    Such a device is an inner member of a series stack that acts as one long
    transistor, so only the member at the drain end needs to be saturated.
    """
    inner = set()
    for path, polarity, model, (drain, gate, _) in devices:
        for other, other_polarity, other_model, (_, other_gate, other_source) in devices:
            if other != path and other_model == model and other_gate == gate and other_source == drain:
                inner.add(path)
    return inner


def command_inputs(bench):
    """Run folder, model header and cell netlist of a sign-off command bench.

    Returns None, after saying which variable is missing, outside a sign-off run.
    """
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{bench}: {missing} is not set; run through the sign-off command", file=sys.stderr)
        return None
