#==============================================================================
# model_measure.py
# Edges, ramp, tail fit and band entry of the model bench
#==============================================================================

import math

from waveform import MeasureError, crossings, first_crossing, mean, read_table

# Ramp levels, in fractions of the final value
RAMP_LOW = 0.1
RAMP_HIGH = 0.9

# The tail starts where the deviation has fallen below a third of its peak
# and stops at a thirtieth, above the simulator's own error.
TAIL_START = 1 / 3
TAIL_STOP = 1 / 30
TAIL_POINTS = 10
TAIL_MIN_R2 = 0.99

# Slow tail of a wake-up. The search for its time constant runs from a
# hundredth of the window to twice its length, and the window must hold at
# least three time constants so that the fitted final value is the tail's.
SLOW_POINTS = 20
SLOW_TAU_RANGE = (0.01, 2.0)
SLOW_TAU_GRID = 400
SLOW_MIN_SPAN = 3.0
SLOW_MIN_R2 = 0.99

# A tail that stays under a twentieth of the 1% band over the whole window
# is measured as no tail. It cannot move the band entry, and a fit to it
# would rest on the simulator's own error.
SLOW_FLOOR = 0.0005

# Power-down decay, between these fractions of VREF before EN falls
FALL_HIGH = 0.8
FALL_LOW = 0.2

__all__ = ["MeasureError", "read_table", "mean", "enable_edge", "last_rise", "ramp",
           "band_entry", "settle_after_enable", "wakes", "fall_time_constant",
           "tail_fit", "TailFit", "slow_tail", "SlowTail"]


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
# Power-downs
#------------------------------------------------------------------------------

def wakes(table, enable_column, level, guard):
    """The table cut into one piece for each rise of EN, and EN's low times.

    EN must start low and end high, with rises and falls alternating. Each
    piece runs from the middle of the power-down before its rise (the start
    of the table for the first) to guard before the next fall of EN (the end
    of the table for the last). The low times run from each fall to the
    next rise.
    """
    time = table["time"]
    enable = table[enable_column]
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    if enable[0] >= level:
        raise MeasureError("EN is not low at the start of the run")
    if not rises:
        raise MeasureError("EN never rose")
    if len(falls) != len(rises) - 1:
        raise MeasureError(f"EN rose {len(rises)} times and fell {len(falls)} times")
    for rise, fall, next_rise in zip(rises, falls, rises[1:]):
        if not rise < fall < next_rise:
            raise MeasureError("EN's rises and falls do not alternate")

    starts = [time[0]] + [(fall + rise) / 2 for fall, rise in zip(falls, rises[1:])]
    stops = [fall - guard for fall in falls] + [time[-1]]
    pieces = []
    for start, stop, rise in zip(starts, stops, rises):
        if not start < rise < stop:
            raise MeasureError(f"the guard of {guard:.3g} s reaches past EN's rise at {rise:.6g} s")
        pieces.append({column: [value for t, value in zip(time, values) if start <= t <= stop]
                       for column, values in table.items()})
    lows = [rise - fall for fall, rise in zip(falls, rises[1:])]
    return pieces, lows


def fall_time_constant(time, enable, values, level, window):
    """VREF's decay after EN's one fall: time constant and time to 1/e.

    The start value is the mean over window before EN's crossing of the
    level. The time constant comes from the first downward crossings of
    FALL_HIGH and FALL_LOW of that value, as for an exponential, and the
    time to 1/e runs from EN's crossing.
    """
    falls = crossings(time, enable, level, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"EN fell {len(falls)} times, not once")
    if crossings(time, enable, level, rising=True):
        raise MeasureError("EN rose during the run")
    edge = falls[0]
    start = mean(time, values, edge - window, edge)
    if start <= 0:
        raise MeasureError(f"VREF is {start:.6g} V before EN falls")

    instants = {}
    for name, fraction in (("high", FALL_HIGH), ("low", FALL_LOW), ("e", 1 / math.e)):
        instant = first_crossing(time, values, fraction * start, False, edge)
        if instant is None:
            raise MeasureError(f"VREF never falls through {fraction:.3g} of {start:.6g} V after EN falls")
        instants[name] = instant
    tau = (instants["low"] - instants["high"]) / math.log(FALL_HIGH / FALL_LOW)
    return tau, instants["e"] - edge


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


#------------------------------------------------------------------------------
# Slow tail of a wake-up
#------------------------------------------------------------------------------

class SlowTail:

    def __init__(self, tau, amplitude, final, r2, points, start, stop):
        self.tau = tau
        self.amplitude = amplitude
        self.final = final
        self.r2 = r2
        self.points = points
        self.start = start
        self.stop = stop

    @property
    def found(self):
        return self.amplitude != 0.0


def _offset_and_amplitude(samples, tau):
    """Weighted least squares of c + a*exp(-(t - start)/tau), and its residual."""
    start = samples[0][0]
    s_w = s_e = s_ee = s_v = s_ev = 0.0
    for t, v, w in samples:
        e = math.exp(-(t - start) / tau)
        s_w += w
        s_e += w * e
        s_ee += w * e * e
        s_v += w * v
        s_ev += w * e * v
    det = s_w * s_ee - s_e * s_e
    if det <= 0:
        return None
    amplitude = (s_w * s_ev - s_e * s_v) / det
    final = (s_v - amplitude * s_e) / s_w
    residual = sum(w * (v - final - amplitude * math.exp(-(t - start) / tau)) ** 2 for t, v, w in samples)
    return final, amplitude, residual


def slow_tail(time, values, start, final):
    """Time constant and relative amplitude of the slow tail from start to the end of the run.

    The waveform is fitted as c + a*exp(-(t - start)/tau) by least squares,
    each sample weighted by its share of the time, with tau searched on a
    logarithmic grid and refined by golden section. The amplitude is a/c at
    start. A tail that stays within SLOW_FLOOR of final over the window is
    returned with zero amplitude. A window with too few points, a tau at
    either end of the search, a window shorter than SLOW_MIN_SPAN time
    constants or a fit with r2 under SLOW_MIN_R2 fails.
    """
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if final == 0:
        raise MeasureError("final value is zero")
    indices = [index for index, t in enumerate(time) if t >= start]
    if len(indices) < SLOW_POINTS:
        raise MeasureError(f"the tail holds {len(indices)} points, fewer than {SLOW_POINTS}")
    first, last = indices[0], indices[-1]
    span = time[last] - time[first]

    # Each sample stands for half of the intervals either side of it
    samples = []
    for index in indices:
        before = time[index] - time[index - 1] if index > first else 0.0
        after = time[index + 1] - time[index] if index < last else 0.0
        samples.append((time[index], values[index], (before + after) / 2))

    # Below the floor over the whole window this is a measured zero, not a fit
    largest = max(abs(v - final) for _, v, _ in samples)
    if largest < SLOW_FLOOR * abs(final):
        return SlowTail(0.0, 0.0, final, 0.0, len(samples), time[first], time[last])

    low, high = SLOW_TAU_RANGE[0] * span, SLOW_TAU_RANGE[1] * span
    grid = [low * (high / low) ** (step / (SLOW_TAU_GRID - 1)) for step in range(SLOW_TAU_GRID)]
    fits = [_offset_and_amplitude(samples, tau) for tau in grid]
    scored = [(fit[2], step) for step, fit in enumerate(fits) if fit is not None]
    if not scored:
        raise MeasureError("the tail cannot be fitted")
    best = min(scored)[1]
    if best in (0, SLOW_TAU_GRID - 1):
        raise MeasureError(f"no decaying tail: the fit runs to the end of its search at {grid[best]:.3g} s")

    # Golden section on ln(tau) between the grid's neighbours
    left, right = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if _offset_and_amplitude(samples, math.exp(inner_left))[2] < \
                _offset_and_amplitude(samples, math.exp(inner_right))[2]:
            right = inner_right
        else:
            left = inner_left
    tau = math.exp((left + right) / 2)
    fitted_final, amplitude, residual = _offset_and_amplitude(samples, tau)

    weight = sum(w for _, _, w in samples)
    mean_value = sum(w * v for _, v, w in samples) / weight
    total = sum(w * (v - mean_value) ** 2 for _, v, w in samples)
    r2 = 1 - residual / total
    if r2 < SLOW_MIN_R2:
        raise MeasureError(f"the tail is not exponential (r2 = {r2:.4f})")
    if span < SLOW_MIN_SPAN * tau:
        raise MeasureError(f"the run ends {span / tau:.2f} time constants into the tail, "
                           f"fewer than {SLOW_MIN_SPAN:g}")
    if fitted_final == 0:
        raise MeasureError("the tail's final value is zero")
    return SlowTail(tau, amplitude / fitted_final, fitted_final, r2, len(samples), time[first], time[last])
