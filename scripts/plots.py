#!/usr/bin/env python3
#==============================================================================
# plots.py
# Datasheet curves from a sign-off run's benches
#==============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODES = re.compile(r"^codes in mV:((?:\s+-?\d+\.\d+){16})\s*$")

# First wake of the wake bench: EN rises at 5 us
WAKE_START = 5e-6
WAKE_STOP = 55e-6


class PlotError(RuntimeError):
    pass


def table(path):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise PlotError(f"{path} holds no curve")
    return data


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


#------------------------------------------------------------------------------
# Curves
#------------------------------------------------------------------------------

def temperature(run, out, label):
    fig, axis = figure(f"VREF against temperature, code 1000 ({label})", "temperature (°C)", "VREF (mV)")
    for corner in CORNERS:
        data = table(run / "spec" / "tc" / corner / "tc.txt")
        axis.plot(data[:, 0], 1e3 * data[:, 1], color=COLOURS[corner], label=corner)
    axis.legend(fontsize=7)
    save(fig, out / "vref_temperature.png")


def supply_rejection(run, out, label):
    fig, axis = figure(f"Supply rejection ({label})", "frequency (Hz)", "VREF / VDD (dB)")
    for corner in CORNERS:
        data = table(run / "spec" / "psr" / corner / "psr.txt")
        axis.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner)
    axis.legend(fontsize=7)
    save(fig, out / "psr_frequency.png")


def wake_up(run, out, label):
    fig, axis = figure(f"Wake-up from power-down with READY ({label})", "time after EN (µs)", "VREF (mV)")
    ready_axis = axis.twinx()
    ready_axis.set_ylabel("READY (V)", fontsize=8)
    ready_axis.tick_params(labelsize=7)
    for corner in CORNERS:
        data = table(run / "spec" / "wake" / corner / "wake.txt")
        time, ready, vref = data[:, 0], data[:, 3], data[:, 4]
        window = (time >= WAKE_START) & (time <= WAKE_STOP)
        if not window.any():
            raise PlotError(f"wake at {corner}: no samples in the first wake")
        after = 1e6 * (time[window] - WAKE_START)
        axis.plot(after, 1e3 * vref[window], color=COLOURS[corner], label=corner)
        ready_axis.plot(after, ready[window], color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axis.legend(fontsize=7, loc="center right")
    save(fig, out / "wake_ready.png")


def trim_codes(run, out, label):
    fig, axis = figure(f"VREF against trim code, 30 samples at tt ({label})", "trim code", "VREF (mV)")
    logs = sorted((run / "spec" / "trim").glob("tt_sample_*/command.log"))
    if not logs:
        raise PlotError("no trim sample at tt")
    for log in logs:
        lines = [CODES.match(line) for line in log.read_text().splitlines()]
        found = [match for match in lines if match]
        if len(found) != 1:
            raise PlotError(f"{log}: expected one line of codes, found {len(found)}")
        values = [float(word) for word in found[0].group(1).split()]
        axis.plot(range(16), values, color="tab:blue", linewidth=0.5, alpha=0.6)
    axis.axhspan(591, 609, color="tab:green", alpha=0.15, linewidth=0)
    axis.set_xticks(range(0, 16, 2))
    save(fig, out / "vref_trim_code.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/teal_anchor")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--label", default="extracted, sign-off run")
    arguments = parser.parse_args()

    try:
        for plot in (temperature, supply_rejection, wake_up, trim_codes):
            plot(arguments.run, arguments.out, arguments.label)
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
