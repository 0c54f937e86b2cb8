#==============================================================================
# trim_search.py
# Trim step, range, code choice and VREF error
#==============================================================================

CODES = 16
MID_LOW = 7
MID_HIGH = 8


class MeasureError(ValueError):
    pass


#------------------------------------------------------------------------------
# Checks on simulator values
#------------------------------------------------------------------------------

def _finite(values, what):
    if not values:
        raise MeasureError(f"{what}: no values")
    for value in values:
        if not isinstance(value, float) or value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{what}: not a finite number: {value!r}")


def _code_table(vref_by_code):
    if len(vref_by_code) != CODES:
        raise MeasureError(f"trim codes: expected {CODES} values, got {len(vref_by_code)}")
    _finite(vref_by_code, "trim codes")
    return vref_by_code


#------------------------------------------------------------------------------
# Step and range
#------------------------------------------------------------------------------

def mid_code_vref(vref_by_code):
    table = _code_table(vref_by_code)
    return (table[MID_LOW] + table[MID_HIGH]) / 2


def step_pct(vref_by_code):
    """Largest step between adjacent codes, in % of the mid-code VREF."""
    table = _code_table(vref_by_code)
    middle = mid_code_vref(table)
    if middle <= 0:
        raise MeasureError(f"mid-code VREF is not positive: {middle}")
    largest = max(abs(table[code + 1] - table[code]) for code in range(CODES - 1))
    return 100 * largest / middle


def range_pct(vref_by_code):
    """Half of 16 mean steps, in % of the mid-code VREF.

    A falling table (code 1111 below 0000) gives a negative range, so a
    swapped segment and bypass path cannot pass as a range.
    """
    table = _code_table(vref_by_code)
    middle = mid_code_vref(table)
    if middle <= 0:
        raise MeasureError(f"mid-code VREF is not positive: {middle}")
    mean_step = (table[CODES - 1] - table[0]) / (CODES - 1)
    return 100 * (CODES / 2) * mean_step / middle


#------------------------------------------------------------------------------
# Code choice and error
#------------------------------------------------------------------------------

def nearest_code(vref_by_code, target):
    """Code whose VREF lies nearest the target; the lower code wins a tie."""
    table = _code_table(vref_by_code)
    _finite([float(target)], "trim target")
    best = 0
    for code in range(1, CODES):
        if abs(table[code] - target) < abs(table[best] - target):
            best = code
    return best


def worst_error_pct(vref_values, nominal):
    """Largest distance of any value from the nominal, in % of the nominal."""
    values = list(vref_values)
    _finite(values, "VREF sweep")
    if nominal <= 0:
        raise MeasureError(f"nominal VREF is not positive: {nominal}")
    return 100 * max(abs(value - nominal) for value in values) / nominal


#------------------------------------------------------------------------------
# Simulator output
#------------------------------------------------------------------------------

def parse_values(text, name):
    """Values of every 'name = number' or 'name[i] = number' line, in order."""
    values = []
    prefix = name.lower()
    for line in text.splitlines():
        stripped = line.strip()
        if "=" not in stripped:
            continue
        left, right = stripped.split("=", 1)
        left = left.strip().lower()
        if left != prefix and not (left.startswith(prefix + "[") and left.endswith("]")):
            continue
        try:
            values.append(float(right.split()[0]))
        except (ValueError, IndexError):
            raise MeasureError(f"unreadable value for {name}: {stripped!r}") from None
    return values
