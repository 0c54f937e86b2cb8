#==============================================================================
# model_measure.py
# Edges, ramp, tail fit and band entry of the model bench
#==============================================================================

import math

from waveform import MeasureError, crossings, mean, read_table

# Ramp levels, in fractions of the final value
RAMP_LOW = 0.1
RAMP_HIGH = 0.9

# The tail starts where the deviation has fallen below a third of its peak
# and stops at a thirtieth, above the simulator's own error.
TAIL_START = 1 / 3
TAIL_STOP = 1 / 30
TAIL_POINTS = 10
TAIL_MIN_R2 = 0.99

__all__ = ["MeasureError", "read_table", "mean", "enable_edge", "last_rise", "ramp",
           "band_entry", "settle_after_enable", "tail_fit", "TailFit"]


#------------------------------------------------------------------------------
# Edges
#------------------------------------------------------------------------------

def enable_edge(time, enable, level):
    """The one rising crossing of EN through the level."""
    rises = crossings(time, enable, level, rising=True)
    if not rises:
        raise MeasureError("EN never rose")
    if len(rises) > 1:
        raise MeasureError(f"EN rose {len(rises)} times")
    if crossings(time, enable, level, rising=False):
        raise MeasureError("EN fell during the run")
    return rises[0]


def last_rise(time, values, level, start):
    """The last upward crossing of the level after start.

    The waveform must end above the level, so a crossing that is given back
    fails rather than being taken as the rise.
    """
    if values[-1] <= level:
        raise MeasureError(f"the waveform ends at {values[-1]:.6g}, not above {level:.6g}")
    found = [instant for instant in crossings(time, values, level, rising=True) if instant > start]
    if not found:
        raise MeasureError(f"the waveform never rises through {level:.6g} after {start:.6g}")
    return found[-1]


#------------------------------------------------------------------------------
# Start-up ramp
#------------------------------------------------------------------------------

def ramp(time, values, final, start):
    """Delay and slope of the line through the 10% and 90% crossings.

    The slope is the line's, and the delay runs from start to where the line
    leaves 0 V. The model's ramp is that line.
    """
    if final <= 0:
        raise MeasureError(f"final value {final:.6g} is not positive")
    low = last_rise(time, values, RAMP_LOW * final, start)
    high = last_rise(time, values, RAMP_HIGH * final, start)
    if high <= low:
        raise MeasureError("the 90% crossing comes before the 10% crossing")
    slope = (RAMP_HIGH - RAMP_LOW) * final / (high - low)
    delay = low - RAMP_LOW * final / slope - start
    if delay < 0:
        raise MeasureError(f"the ramp's line leaves 0 V {-delay:.3g} s before the start")
    return delay, slope


#------------------------------------------------------------------------------
# Settling
#------------------------------------------------------------------------------

def band_entry(time, values, final, band, start):
    """The instant after start from which the waveform stays inside final*(1 +- band).

    The crossing into the band is interpolated. A waveform that is inside
    its band all along, or outside at the end, fails.
    """
    if final == 0:
        raise MeasureError("final value is zero, so no band")
    limit = abs(final) * band
    outside = [abs(value - final) > limit for value in values]
    if outside[-1]:
        raise MeasureError("the waveform is outside its band at the end of the run")
    last = max((index for index in range(len(time)) if outside[index]), default=None)
    if last is None or time[last] < start:
        raise MeasureError("the waveform never leaves its band after the start")

    # Crossing of the band edge between the last point outside and the next
    edge = final + math.copysign(limit, values[last] - final)
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0)


def settle_after_enable(table, enable_column, output_column, enable_level, final_window, band):
    """EN's edge, the final value and the time from EN into the band.

    The final value is the mean over the last final_window of the run, which
    must start after the band entry.
    """
    time = table["time"]
    output = table[output_column]
    edge = enable_edge(time, table[enable_column], enable_level)
    window_start = time[-1] - final_window
    final = mean(time, output, window_start, time[-1])
    entry = band_entry(time, output, final, band, edge)
    if entry > window_start:
        raise MeasureError("the waveform enters its band inside the window of its final value")
    return edge, final, entry - edge


#------------------------------------------------------------------------------
# Tail of a step
#------------------------------------------------------------------------------

class TailFit:

    def __init__(self, tau, r2, points, start, stop):
        self.tau = tau
        self.r2 = r2
        self.points = points
        self.start = start
        self.stop = stop


def tail_fit(time, deviation, start):
    """Time constant of the exponential tail of a deviation that decays to zero.

    From the peak after start, the tail runs from the first point under a
    third of the peak to the first under a thirtieth, or to a change of
    sign. ln|deviation| is fitted by least squares, and a tail that is too
    short, does not reach a tenth of the peak, or is a poor line fails.
    """
    points = [(t, d) for t, d in zip(time, deviation) if t >= start]
    if len(points) < 3:
        raise MeasureError("no deviation after the step")
    peak_index = max(range(len(points)), key=lambda index: abs(points[index][1]))
    peak = points[peak_index][1]
    if peak == 0:
        raise MeasureError("the step gives no deviation")

    tail = []
    for t, d in points[peak_index:]:
        if d * peak <= 0 or abs(d) < TAIL_STOP * abs(peak):
            break
        if abs(d) < TAIL_START * abs(peak):
            tail.append((t, math.log(abs(d))))
    if len(tail) < TAIL_POINTS:
        raise MeasureError(f"the tail holds {len(tail)} points, fewer than {TAIL_POINTS}")
    if tail[-1][1] - math.log(abs(peak)) > math.log(0.1):
        raise MeasureError("the tail ends above a tenth of the peak")

    count = len(tail)
    mean_t = sum(t for t, _ in tail) / count
    mean_y = sum(y for _, y in tail) / count
    spread_t = sum((t - mean_t) ** 2 for t, _ in tail)
    slope = sum((t - mean_t) * (y - mean_y) for t, y in tail) / spread_t
    if slope >= 0:
        raise MeasureError("the tail does not decay")
    residual = sum((y - mean_y - slope * (t - mean_t)) ** 2 for t, y in tail)
    total = sum((y - mean_y) ** 2 for _, y in tail)
    r2 = 1 - residual / total
    if r2 < TAIL_MIN_R2:
        raise MeasureError(f"the tail is not exponential (r2 = {r2:.4f})")
    return TailFit(-1 / slope, r2, count, tail[0][0], tail[-1][0])
