#!/usr/bin/env python3
#==============================================================================
# waveform.py
# Transient figures from ngspice wrdata tables
#==============================================================================

import math
import os
import re
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and each requested column. The time must rise
    strictly, and every field must be a finite number.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no table {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: fewer than two rows")

    names = [name.lower() for name in lines[0]]
    if not names or names[0] != "time":
        raise MeasureError(f"{path.name}: first column is not time")
    index = {}
    for column in ["time"] + list(columns):
        key = column.lower()
        if key not in names:
            raise MeasureError(f"{path.name}: no column {column}")
        index[column] = names.index(key)

    table = {column: [] for column in index}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, expected {len(names)}")
        for column, position in index.items():
            try:
                value = float(fields[position])
            except ValueError:
                raise MeasureError(f"{path.name} line {number}: not a number: {fields[position]!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number}: not finite: {fields[position]!r}")
            table[column].append(value)

    time = table["time"]
    for earlier, later in zip(time, time[1:]):
        if later <= earlier:
            raise MeasureError(f"{path.name}: time does not rise at {later}")
    return table


def _window(time, values, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    for edge in (start, stop):
        if not any(abs(t - edge) < 1e-15 for t, _ in points):
            points.append((edge, value_at(time, values, edge)))
    points.sort()
    return points


def value_at(time, values, instant):
    """Linear interpolation of the waveform at one instant."""
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant} lies outside the run")
    for position in range(1, len(time)):
        if time[position] >= instant:
            t0, t1 = time[position - 1], time[position]
            v0, v1 = values[position - 1], values[position]
            return v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
    return values[0]


#------------------------------------------------------------------------------
# Averages and tones
#------------------------------------------------------------------------------

def mean(time, values, start, stop):
    """Time average over the window, by the trapezoid rule."""
    points = _window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of one frequency over a whole number of its periods."""
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"window holds {periods:.4f} periods, not a whole number")
    points = _window(time, values, start, stop)
    omega = 2 * math.pi * frequency
    sine = cosine = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        middle = (t0 + t1) / 2
        level = (v0 + v1) / 2
        sine += level * math.sin(omega * middle) * (t1 - t0)
        cosine += level * math.cos(omega * middle) * (t1 - t0)
    scale = 2 / (stop - start)
    return math.hypot(sine * scale, cosine * scale)


def rejection_db(output_amplitude, input_amplitude):
    if input_amplitude <= 0:
        raise MeasureError(f"no input tone ({input_amplitude})")
    if output_amplitude <= 0:
        raise MeasureError(f"no output tone ({output_amplitude})")
    return 20 * math.log10(output_amplitude / input_amplitude)


def peak_deviation(time, values, reference, start, stop):
    """Largest distance from the reference inside the window."""
    points = _window(time, values, start, stop)
    return max(abs(value - reference) for _, value in points)


def highest(time, values, start, stop):
    """Highest value inside the window."""
    points = _window(time, values, start, stop)
    return max(value for _, value in points)


#------------------------------------------------------------------------------
# Edges and settling
#------------------------------------------------------------------------------

def crossings(time, values, level, rising=True):
    """Instants where the waveform crosses the level in the given sense."""
    found = []
    for position in range(1, len(time)):
        v0, v1 = values[position - 1], values[position]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            t0, t1 = time[position - 1], time[position]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def first_crossing(time, values, level, rising, after):
    for instant in crossings(time, values, level, rising):
        if instant > after:
            return instant
    return None


def settle_time(time, values, final, band, start, stop):
    """Instant after which the waveform stays inside final·(1 ± band) up to stop."""
    if final == 0:
        raise MeasureError("final value is zero, so no band")
    limit = abs(final) * band
    points = _window(time, values, start, stop)
    last_outside = None
    for instant, value in points:
        if abs(value - final) > limit:
            last_outside = instant
    if last_outside is None:
        return start
    if last_outside >= stop:
        raise MeasureError("the waveform is outside its band at the end of the window")
    return last_outside


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

PSR_FREQUENCY = 10e3
PSR_WINDOW = (160e-6, 360e-6)

RIPPLE_QUIET = (50e-6, 60e-6)
RIPPLE_WINDOW = (60e-6, 100e-6)
NOMINAL_VREF = 0.6


def psr_tran_figures(folder):
    table = read_table(Path(folder) / "psr_tran.txt", ["v(vdd)", "v(vref)"])
    time = table["time"]
    supply = tone_amplitude(time, table["v(vdd)"], PSR_FREQUENCY, *PSR_WINDOW)
    output = tone_amplitude(time, table["v(vref)"], PSR_FREQUENCY, *PSR_WINDOW)
    return {
        "psr_10k_db": rejection_db(output, supply),
        "vdd_tone_mv": 1e3 * supply,
        "vref_tone_uv": 1e6 * output,
    }


def ripple_figures(folder):
    table = read_table(Path(folder) / "ripple.txt", ["v(vdd)", "v(vref)"])
    time, vref = table["time"], table["v(vref)"]
    quiet = mean(time, vref, *RIPPLE_QUIET)
    deviation = peak_deviation(time, vref, quiet, *RIPPLE_WINDOW)
    swing = peak_deviation(time, table["v(vdd)"], mean(time, table["v(vdd)"], *RIPPLE_QUIET), *RIPPLE_WINDOW)
    return {
        "vref_dev_pct": 100 * deviation / NOMINAL_VREF,
        "vref_quiet_mv": 1e3 * quiet,
        "vdd_ripple_mv": 1e3 * swing,
    }


#------------------------------------------------------------------------------
# Sequencer count
#------------------------------------------------------------------------------

RTL = Path(__file__).resolve().parent.parent / "rtl" / "wake_sequencer.sv"

# After the clear releases, edges 1 and 2 fill the EN synchroniser, edges 3 to
# SETTLE_CYCLES + 2 count up to SETTLE_CYCLES, and the next edge sets READY.
SYNC_EDGES = 3


def settle_cycles(path=None):
    """SETTLE_CYCLES as the default of the sequencer's parameter."""
    path = Path(path or RTL)
    if not path.exists():
        raise MeasureError(f"no RTL {path.name}")
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    found = re.findall(r"\bparameter\s+(?:int\s+)?SETTLE_CYCLES\s*=\s*(\d+)\s*(?=[,)]|$)", code, re.M)
    if len(found) != 1:
        raise MeasureError(f"{path.name}: {len(found)} readable defaults of SETTLE_CYCLES, expected one")
    return int(found[0])


def ready_edges(clock_edges, release, rise, cycles, what):
    """Rising CLK edges after the clear releases, up to READY's rise."""
    edges = [edge for edge in clock_edges if release < edge <= rise]
    expected = cycles + SYNC_EDGES
    if len(edges) != expected:
        raise MeasureError(f"READY rose {len(edges)} rising CLK edges after the release in {what}, "
                           f"the RTL takes {expected}")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if rise - edges[-1] >= period / 2:
        raise MeasureError(f"READY rose {1e9 * (rise - edges[-1]):.4g} ns after CLK edge {expected} in {what}, "
                           f"more than half a period")
    return len(edges)


# VREF's final value of a wake is its mean over the last 3 to 1 us before
# EN falls (or the run ends), and READY is judged against it.
FINAL_WINDOW = (3e-6, 1e-6)
SETTLE_BAND = 0.01
IDD_WINDOW = (10e-6, 2e-6)

# Idle current over 2 us, ending 0.1 us before EN rises again so that the
# edge's displacement current stays out, in the longest power-down that
# follows a wake.
IDD_OFF_WINDOW = (2.1e-6, 0.1e-6)


def _final(time, vref, stop):
    return mean(time, vref, stop - FINAL_WINDOW[0], stop - FINAL_WINDOW[1])


def _ready_error(time, ready, vref, half, start, stop, what):
    rise = first_crossing(time, ready, half, True, start)
    if rise is None or rise >= stop:
        raise MeasureError(f"READY never rose during {what}")
    final = _final(time, vref, stop)
    error = 100 * abs(value_at(time, vref, rise) - final) / abs(final)
    return rise, final, error


def _idle_current(time, supply, rises, falls):
    gaps = []
    for fall in falls:
        wake = next((rise for rise in rises if rise > fall), None)
        if wake is not None and any(rise < fall for rise in rises):
            gaps.append((fall, wake))
    if not gaps:
        raise MeasureError("no power-down between two wakes")
    fall, wake = max(gaps, key=lambda gap: gap[1] - gap[0])
    if wake - fall <= IDD_OFF_WINDOW[0]:
        raise MeasureError(f"longest power-down is {1e6 * (wake - fall):.3g} us, too short for the idle current")
    return -mean(time, supply, wake - IDD_OFF_WINDOW[0], wake - IDD_OFF_WINDOW[1])


def wake_figures(folder):
    table = read_table(Path(folder) / "wake.txt",
                       ["v(vdd)", "v(en)", "v(rst_n)", "v(clk)", "v(ready)", "v(vref)", "i(vsupply)"])
    time, en, ready, vref = table["time"], table["v(en)"], table["v(ready)"], table["v(vref)"]
    supply = table["i(vsupply)"]
    half = table["v(vdd)"][0] / 2
    if half <= 0:
        raise MeasureError("VDD is not up at the start of the run")
    cycles = settle_cycles()

    rises = crossings(time, en, half, rising=True)
    falls = crossings(time, en, half, rising=False)
    resets = crossings(time, table["v(rst_n)"], half, rising=True)
    clock = crossings(time, table["v(clk)"], half, rising=True)
    if not rises:
        raise MeasureError("EN never rose")

    ready_times, counts, errors, finals, settles, peaks = [], [], [], [], [], []
    for number, start in enumerate(rises, start=1):
        stop = next((fall for fall in falls if fall > start), time[-1])
        rise, final, error = _ready_error(time, ready, vref, half, start, stop, f"wake {number}")
        release = max([start] + [reset for reset in resets if reset < rise])
        counts.append(ready_edges(clock, release, rise, cycles, f"wake {number}"))
        settled = settle_time(time, vref, final, SETTLE_BAND, start, stop - FINAL_WINDOW[1])
        ready_times.append(1e6 * (rise - start))
        errors.append(error)
        finals.append(final)
        settles.append(1e6 * (settled - start))
        peaks.append(1e3 * highest(time, vref, start, stop))

    stop = next((fall for fall in falls if fall > rises[0]), time[-1])
    active = mean(time, supply, stop - IDD_WINDOW[0], stop - IDD_WINDOW[1])
    return {
        "t_ready_us": ready_times,
        "ready_cycles": counts,
        "vref_at_ready_err_pct": errors,
        "vref_mv": 1e3 * finals[0],
        "t_settle_us": settles,
        "vref_peak_mv": peaks,
        "idd_ua": -1e6 * active,
        "idd_off_na": 1e9 * _idle_current(time, supply, rises, falls),
    }


def power_on_figures(folder):
    table = read_table(Path(folder) / "power_on.txt", ["v(vdd)", "v(en)", "v(rst_n)", "v(clk)", "v(ready)", "v(vref)"])
    time, ready, vref = table["time"], table["v(ready)"], table["v(vref)"]
    half = table["v(vdd)"][-1] / 2
    cycles = settle_cycles()

    resets = crossings(time, table["v(rst_n)"], half, rising=True)
    enables = crossings(time, table["v(en)"], half, rising=True)
    if not resets:
        raise MeasureError("RST_N never released")
    if not enables:
        raise MeasureError("EN never rose")
    release = max(resets[-1], enables[-1])
    early = first_crossing(time, ready, half, True, time[0])
    if early is not None and early < release:
        raise MeasureError("READY rose before RST_N and EN released the sequencer")
    rise, final, error = _ready_error(time, ready, vref, half, release, time[-1], "the power-on run")
    count = ready_edges(crossings(time, table["v(clk)"], half, rising=True), release, rise, cycles,
                        "the power-on run")

    # RST_N releases as the ramp ends, so the peak is taken from there
    return {
        "vref_mv": 1e3 * final,
        "t_ready_us": 1e6 * (rise - release),
        "ready_cycles": count,
        "vref_at_ready_err_pct": error,
        "vref_peak_mv": 1e3 * highest(time, vref, release, time[-1]),
    }


BENCHES = {
    "psr_tran": psr_tran_figures,
    "ripple": ripple_figures,
    "wake": wake_figures,
    "power_on": power_on_figures,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"waveform: name one bench of {', '.join(sorted(BENCHES))}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("waveform: SIGNOFF_DIR is not set; run through the sign-off command", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"waveform: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
