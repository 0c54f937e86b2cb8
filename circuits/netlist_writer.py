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
