#==============================================================================
# signals.py
# Shared time bases and tables of the waveform tests
#==============================================================================

from pathlib import Path


def uneven_time(stop, points):
    # Uneven steps, as ngspice takes them
    time, instant = [], 0.0
    base = stop / points
    for index in range(points * 2):
        time.append(instant)
        instant += base * (0.6 if index % 3 else 1.3)
        if instant > stop:
            break
    time.append(stop)
    return time


def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(time, period, first_rise, high):
    # Even duty, low before the first rise. The small offset keeps a sample
    # that lands on an edge on the high side of it.
    values = []
    for instant in time:
        cycles = (instant - first_rise) / period + 1e-9
        values.append(high if cycles >= 0 and cycles % 1 < 0.5 else 0.0)
    return values
