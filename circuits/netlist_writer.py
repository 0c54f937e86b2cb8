#==============================================================================
# netlist_writer.py
# Shared line formats of the netlist generators
#==============================================================================

def junctions(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.3g} as={area:.3g} pd={perimeter:.4g} ps={perimeter:.4g}"


def ruled(title):
    rule = "*" + "-" * 78
    return [rule, f"* {title}", rule]


def mos(name, drain, gate, source, body, model, width, length, reason, columns, width_column, line_width):
    """One MOS line with its junctions and the reason for its size."""
    nodes = " ".join(f"{node:<{size}}" for node, size in zip((name, drain, gate, source, body), columns))
    device = f"{nodes} {model} w={width:<{width_column}g} l={length:<4g} {junctions(width)}"
    return f"{device:<{line_width}} $ {reason}"


#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------

RES_UNIT = "sky130_fd_pr__res_high_po w=1.41 l=88"
NFET     = "sky130_fd_pr__nfet_01v8"
PFET     = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PNP      = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
MIM      = "sky130_fd_pr__cap_mim_m3_1"


#------------------------------------------------------------------------------
# Resistor units
#------------------------------------------------------------------------------

def resistor(name, top, bottom, columns):
    """One res_high_po unit, body at VSS."""
    return f"{name:<{columns[0]}} {top:<{columns[1]}} {bottom:<{columns[1]}} VSS {RES_UNIT}"


def chain(prefix, top, bottom, count, columns):
    """Units in series from top to bottom, named x{prefix}_1 onwards."""
    nodes = [top] + [f"{prefix}_{index}" for index in range(1, count)] + [bottom]
    return [resistor(f"x{prefix}_{index + 1}", nodes[index], nodes[index + 1], columns) for index in range(count)]
