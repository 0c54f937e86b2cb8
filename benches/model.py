#!/usr/bin/env python3
#==============================================================================
# model.py
# Model parameters from transistors, Icarus run, comparison
#==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_measure as measure
from loop import LoopError, cells_with_top
from netlist import NetlistError, command_inputs, logical_lines, subcircuit_span

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "teal_anchor_model.sv"
SEQUENCER = ROOT / "rtl" / "wake_sequencer.sv"
TOP = "teal_anchor"
PROBE = "teal_anchor_probe"
PROBE_NET = "vg"

# Timing of every transient, in seconds
EN_AT = 1e-6
RUN_AFTER_EN = 48e-6
FINAL_WINDOW = 2e-6
BAND = 0.01
EN_EDGE = 5e-9

# Power-downs of the compared run after its first wake, each followed by
# RUN_AFTER_EN. A wake is cut from the run up to FALL_GUARD before the next
# fall of EN, and each measured low time must match its schedule.
EN_LOW_TIMES = (20e-9, 200e-9, 1e-6)
FALL_GUARD = 50e-9
LOW_TOLERANCE = 5e-9

# Parameter run and compared run
PARAMETER_CODE = 0b0000
COMPARED_CODE = 0b1000

# Closed-loop step. A current into VG acts as an input offset of the
# amplifier, so VREF moves to a new value (about 6 mV lower at tt for 10 nA)
# through the loop's own settling, not through R3 and the load.
STEP_AT = 2e-6
STEP_CURRENT = 10e-9
STEP_RUN = 16e-6
PRE_STEP_WINDOW = 1e-6
VREF_WORKING = (0.5, 0.7)

# Power-down from the running state at code 1000, for TAU_OFF_NS
FALL_AT = 1e-6
FALL_RUN = 4e-6
PRE_FALL_WINDOW = 0.5e-6

# The bias's slow tail in the parameter run is fitted from ten of the
# loop's time constants after the ramp's 90% crossing, where the loop's own
# approach has died away.
BIAS_FIT_AFTER_TAUS = 10

# Model's own default that the comparison keeps
PSR_DC_DB = -60.0
SAMPLE_NS = 1.0


class BenchError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Netlists and decks
#------------------------------------------------------------------------------

def probe_top(text):
    """A copy of the top, named teal_anchor_probe, with VG as a last port."""
    lines = logical_lines(text)
    try:
        start, stop, ports = subcircuit_span(lines, TOP)
    except NetlistError as error:
        raise BenchError(str(error)) from error
    if PROBE_NET in (port.lower() for port in ports):
        raise BenchError("VG is already a port of the top")
    body = lines[start + 1:stop]
    if not any(PROBE_NET in (field.lower() for field in line.split()[1:]) for line in body):
        raise BenchError("no device of the top is on VG")

    probe = [f".subckt {PROBE} {' '.join(ports)} {PROBE_NET}"] + body + [f".ends {PROBE}"]
    return "\n".join(lines + [""] + probe) + "\n"


def logic_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit}  t{bit}_drive  0     dc {level}")
        lines.append(f"rtrim{bit}  t{bit}_drive  t{bit}    1k")
    return "\n".join(lines)


def enable_schedule(low_times):
    """EN's edges as (instant, level), and the end of the run.

    EN rises at EN_AT from the power-down, and each power-down of low_times
    starts RUN_AFTER_EN after the rise before it.
    """
    edges = [(EN_AT, 1)]
    rise = EN_AT
    for low in low_times:
        fall = rise + RUN_AFTER_EN
        rise = fall + low
        edges += [(fall, 0), (rise, 1)]
    return edges, rise + RUN_AFTER_EN


def enable_source(low_times):
    points = ["0 0"]
    for instant, level in enable_schedule(low_times)[0]:
        before, after = ("0", "{vdd}") if level else ("{vdd}", "0")
        points += [f"{instant:.9g} {before}", f"{instant + EN_EDGE:.9g} {after}"]
    return "pwl(" + " ".join(points) + ")"


def low_label(low):
    if low >= 1e-6:
        return f"{1e6 * low:g}us"
    return f"{1e9 * low:g}ns"


def transient(columns, step, stop, max_step, table):
    saved = " ".join(columns)
    return f""".control
set num_threads=1
save {saved}
tran {step} {stop:g} 0 {max_step}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {table} {saved}
.endc
.end
"""


def startup_deck(header, netlist, code, table, low_times=()):
    stop = enable_schedule(low_times)[1]
    title = f"model bench: wake-up from power-down at code {code:04b}"
    if low_times:
        title += f", then EN low for {', '.join(low_label(low) for low in low_times)}"
    return f"""{title}
.include {header}
.include {netlist}

* Supply, and EN from the power-down operating point
vsupply  vdd        0     dc {{vdd}}
ven      en_drive   0     {enable_source(low_times)}
ren      en_drive   en    1k
{logic_sources(code)}

* Macro and its gate load
xdut     vdd 0 en t0 t1 t2 t3 vref {TOP}
cload    vref 0 1p

{transient(("v(en)", "v(vref)"), "10n", stop, "50n", table)}"""


def step_deck(header, netlist, table):
    stop = STEP_AT + STEP_RUN
    return f"""model bench: closed-loop step of a current into VG at code {COMPARED_CODE:04b}
.include {header}
.include {netlist}

* Supply and logic drivers, running
vsupply  vdd        0     dc {{vdd}}
ven      en_drive   0     dc {{vdd}}
ren      en_drive   en    1k
{logic_sources(COMPARED_CODE)}

* Macro with VG brought out, and its gate load
xdut     vdd 0 en t0 t1 t2 t3 vref vg {PROBE}
cload    vref 0 1p

* Current step into VG
istep    0          vg    pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 10e-9:g} {STEP_CURRENT:g})

* The core also balances with no current, so the operating point is
* steered onto the working state
.nodeset v(vg)={{vdd-0.7}} v(vref)=0.6

* The tail is fitted down to a thirtieth of a deviation of a few mV
.options reltol=1e-5 abstol=1e-13 vntol=1e-8

{transient(("v(vref)",), "5n", stop, "20n", table)}"""


def fall_deck(header, netlist, table):
    stop = FALL_AT + FALL_RUN
    return f"""model bench: power-down from the running state at code {COMPARED_CODE:04b}
.include {header}
.include {netlist}

* Supply, and EN falling from the running operating point
vsupply  vdd        0     dc {{vdd}}
ven      en_drive   0     pwl(0 {{vdd}} {FALL_AT:g} {{vdd}} {FALL_AT + EN_EDGE:g} 0)
ren      en_drive   en    1k
{logic_sources(COMPARED_CODE)}

* Macro with VG brought out for the operating point, and its gate load
xdut     vdd 0 en t0 t1 t2 t3 vref vg {PROBE}
cload    vref 0 1p

.nodeset v(vg)={{vdd-0.7}} v(vref)=0.6

{transient(("v(en)", "v(vref)"), "2n", stop, "10n", table)}"""


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}")
    for bad in ("Timestep too small", "singular matrix", "aborted"):
        if bad in result.stdout + result.stderr:
            raise BenchError(f"ngspice reported '{bad}' on {deck.name}")


def checked_table(path, columns, stop):
    table = measure.read_table(path, columns)
    if abs(table["time"][-1] - stop) > 1e-9:
        raise BenchError(f"{path.name} ends at {table['time'][-1]:.6g} s, not {stop:.6g} s")
    return table


#------------------------------------------------------------------------------
# Transistor runs
#------------------------------------------------------------------------------

def wake_up(folder, header, netlist, code, low_times=()):
    name = f"wake_{code:04b}"
    run_ngspice(folder, name, startup_deck(header, netlist, code, f"{name}.txt", low_times))
    return checked_table(folder / f"{name}.txt", ["v(en)", "v(vref)"], enable_schedule(low_times)[1])


def ramp_parameters(table, vdd):
    """EN's edge, delay and slope of the start-up ramp, and the run's final value."""
    edge, final, _ = measure.settle_after_enable(table, "v(en)", "v(vref)", vdd / 2, FINAL_WINDOW, BAND)
    delay, slope = measure.ramp(table["time"], table["v(vref)"], final, edge)
    return edge, delay, slope, final


def bias_parameters(table, edge, delay, slope, final, tau, release):
    """BIAS_ERROR and BIAS_TAU_NS from the slow tail of a wake-up.

    The tail is fitted from BIAS_FIT_AFTER_TAUS loop time constants after
    the ramp's 90% crossing, and its relative amplitude is carried back
    along the fitted exponential to the model's release, release seconds
    after EN. A tail under the floor of slow_tail is a measured zero.
    """
    crossing = edge + delay + measure.RAMP_HIGH * final / slope
    tail = measure.slow_tail(table["time"], table["v(vref)"], crossing + BIAS_FIT_AFTER_TAUS * tau, final)
    if not tail.found:
        return 0.0, None, tail
    error = tail.amplitude * math.exp((tail.start - edge - release) / tail.tau)
    return error, tail.tau, tail


def step_response(folder, header, netlist):
    run_ngspice(folder, "step", step_deck(header, netlist, "step.txt"))
    table = checked_table(folder / "step.txt", ["v(vref)"], STEP_AT + STEP_RUN)
    time, vref = table["time"], table["v(vref)"]
    before = measure.mean(time, vref, STEP_AT - PRE_STEP_WINDOW, STEP_AT)
    if not VREF_WORKING[0] < before < VREF_WORKING[1]:
        raise BenchError(f"VREF is {before:.4f} V before the step, not at its working point")
    after = measure.mean(time, vref, time[-1] - FINAL_WINDOW, time[-1])
    fit = measure.tail_fit(time, [value - after for value in vref], STEP_AT)
    if fit.stop > time[-1] - FINAL_WINDOW:
        raise BenchError("the fitted tail runs into the window of the final value")
    return before, fit


def power_down(folder, header, netlist, vdd):
    """TAU_OFF_NS from VREF's decay after EN falls, and the time to 1/e."""
    run_ngspice(folder, "fall", fall_deck(header, netlist, "fall.txt"))
    table = checked_table(folder / "fall.txt", ["v(en)", "v(vref)"], FALL_AT + FALL_RUN)
    time, vref = table["time"], table["v(vref)"]
    before = measure.mean(time, vref, FALL_AT - PRE_FALL_WINDOW, FALL_AT)
    if not VREF_WORKING[0] < before < VREF_WORKING[1]:
        raise BenchError(f"VREF is {before:.4f} V before EN falls, not at its working point")
    return measure.fall_time_constant(time, table["v(en)"], vref, vdd / 2, PRE_FALL_WINDOW)


def trim_step(vref_low, vref_nominal, supply_term):
    """TRIM_STEP from the final values at PARAMETER_CODE and COMPARED_CODE.

    The model gives VREF_NOMINAL * (1 + TRIM_STEP * (code - 8)) plus the
    supply term at each code, with COMPARED_CODE as code 8.
    """
    ratio = (vref_low - supply_term) / (vref_nominal - supply_term)
    return (ratio - 1) / (PARAMETER_CODE - COMPARED_CODE)


#------------------------------------------------------------------------------
# Model run
#------------------------------------------------------------------------------

def model_testbench(parameters, code, table, low_times=()):
    settings = ",\n    ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    edges, stop = enable_schedule(low_times)
    stop_ns = 1e9 * stop

    # EN changes off the model's step grid, so its order against a step is fixed
    changes = []
    previous_ns = 0.0
    for instant, level in edges:
        at_ns = round(1e9 * instant) + 0.5
        changes.append(f"    #({at_ns - previous_ns:.1f}) en = 1'b{level};")
        previous_ns = at_ns
    schedule = "\n".join(changes)
    return f"""`timescale 1ns / 1ps

module model_bench;

  logic       vdd   = 1'b1;
  logic       en    = 1'b0;
  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] trim  = 4'b{code:04b};
  real        vref;
  logic       ready;
  integer     dump;

  teal_anchor_model #(
    {settings}
  ) dut (
    .vdd(vdd), .en(en), .trim(trim), .clk(clk), .rst_n(rst_n), .vref(vref), .ready(ready)
  );

  always #500 clk = ~clk;

  initial begin
    dump = $fopen("{table}", "w");
    $fwrite(dump, "time v(en) v(vref)\\n");
{schedule}
  end

  initial begin
    #({SAMPLE_NS / 2:g});
    while ($realtime < {stop_ns:.1f}) begin
      $fwrite(dump, "%.12e %0d %.12e\\n", $realtime * 1e-9, en, vref);
      #({SAMPLE_NS:g});
    end
    $fclose(dump);
    $finish;
  end

endmodule
"""


def model_run(folder, parameters, code, low_times=()):
    (folder / "model_bench.sv").write_text(model_testbench(parameters, code, "model.txt", low_times))
    compiled = folder / "model_bench.vvp"
    commands = [["iverilog", "-g2012", "-o", compiled.name, "model_bench.sv", str(MODEL), str(SEQUENCER)],
                ["vvp", "-n", compiled.name]]
    with open(folder / "icarus.log", "w") as log:
        for command in commands:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            log.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise BenchError(f"{command[0]} exited with {result.returncode}")
    stop = enable_schedule(low_times)[1] - SAMPLE_NS * 1e-9 / 2
    table = measure.read_table(folder / "model.txt", ["v(en)", "v(vref)"])
    if table["time"][-1] < stop - 1e-12:
        raise BenchError(f"model.txt ends at {table['time'][-1]:.6g} s")
    return table


#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

def wake_settling(table, level):
    """Final value and time from EN into the band of each wake of the compared run."""
    pieces, lows = measure.wakes(table, "v(en)", level, FALL_GUARD)
    if len(lows) != len(EN_LOW_TIMES):
        raise BenchError(f"the run holds {len(lows)} power-downs after its first wake, "
                         f"not {len(EN_LOW_TIMES)}")
    for low, wanted in zip(lows, EN_LOW_TIMES):
        if abs(low - wanted) > LOW_TOLERANCE:
            raise BenchError(f"EN was low for {low:.4g} s, not {wanted:.4g} s")
    return [measure.settle_after_enable(piece, "v(en)", "v(vref)", level, FINAL_WINDOW, BAND)[1:]
            for piece in pieces]


def agreement_pct(model_time, transistor_time):
    return 100 * abs(model_time - transistor_time) / transistor_time


def rewake_figures(transistor_times, model_times):
    """Each wake after a power-down of EN_LOW_TIMES, and the worst difference."""
    if not len(transistor_times) == len(model_times) == len(EN_LOW_TIMES):
        raise BenchError("the wakes after a power-down do not match the schedule")
    figures = {}
    for low, transistor_time, model_time in zip(EN_LOW_TIMES, transistor_times, model_times):
        label = low_label(low)
        figures[f"rewake_{label}_error_pct"] = agreement_pct(model_time, transistor_time)
        figures[f"rewake_{label}_transistor_us"] = 1e6 * transistor_time
        figures[f"rewake_{label}_model_us"] = 1e6 * model_time
    figures["rewake_error_pct"] = max(figures[f"rewake_{low_label(low)}_error_pct"] for low in EN_LOW_TIMES)
    return figures


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def measure_all(folder, header, netlist, vdd):
    parameter_run = wake_up(folder, header, netlist, PARAMETER_CODE)
    edge, delay, slope, final_parameter = ramp_parameters(parameter_run, vdd)

    probe = folder / "model_cells.spice"
    probe.write_text(probe_top(cells_with_top(Path(netlist).read_text())))
    vref_compared, fit = step_response(folder, header, probe.name)
    tau_off, fall_to_e = power_down(folder, header, probe.name, vdd)

    # The ramp is the mirror current's rise times R3, so the model scales it
    # with the code. Its slew is the one at the nominal code.
    slew = slope * vref_compared / final_parameter
    supply_term = 10 ** (PSR_DC_DB / 20) * (vdd - 1.8)
    nominal = vref_compared - supply_term
    step = trim_step(final_parameter, vref_compared, supply_term)

    # Release as the model places it, where its ramp hands over to TAU_NS.
    # It holds at every code, since the slew scales with the final value.
    release = delay + (vref_compared - slew * fit.tau) / slew
    bias_error, bias_tau, tail = bias_parameters(
        parameter_run, edge, delay, slope, final_parameter, fit.tau, release)
    if not tail.found:
        print(f"model: the code {PARAMETER_CODE:04b} wake-up stays within "
              f"{100 * measure.SLOW_FLOOR:g}% of its final value from {1e6 * (tail.start - edge):.2f} us "
              f"after EN, so BIAS_ERROR is 0", file=sys.stderr)

    parameters = {
        "DELAY_NS": 1e9 * delay,
        "SLEW_V_PER_US": 1e-6 * slew,
        "TAU_NS": 1e9 * fit.tau,
        "BIAS_ERROR": bias_error,
        "VREF_NOMINAL": nominal,
        "TRIM_STEP": step,
        "PSR_DC_DB": PSR_DC_DB,
        "VDD_VOLTS": vdd,
        "TAU_OFF_NS": 1e9 * tau_off,
    }
    if bias_tau is not None:
        parameters["BIAS_TAU_NS"] = 1e9 * bias_tau

    compared_run = wake_up(folder, header, netlist, COMPARED_CODE, EN_LOW_TIMES)
    transistor = wake_settling(compared_run, vdd / 2)
    final_transistor, settle_transistor = transistor[0]

    model_table = model_run(folder, parameters, COMPARED_CODE, EN_LOW_TIMES)
    model_wakes = wake_settling(model_table, 0.5)
    final_model, settle_model = model_wakes[0]

    figures = {
        "settle_error_pct": agreement_pct(settle_model, settle_transistor),
        "delay_ns": 1e9 * delay,
        "slew_v_per_us": 1e-6 * slew,
        "tau_ns": 1e9 * fit.tau,
        "bias_error_pct": 100 * bias_error,
        "trim_step_pct": 100 * step,
        "tau_off_ns": 1e9 * tau_off,
        "fall_to_1e_ns": 1e9 * fall_to_e,
        "t_settle_transistor_us": 1e6 * settle_transistor,
        "t_settle_model_us": 1e6 * settle_model,
        "tau_fit_r2": fit.r2,
        "bias_fit_start_us": 1e6 * (tail.start - edge),
        "bias_tail_pct": 100 * tail.amplitude,
        "release_us": 1e6 * release,
        "vref_final_transistor_mv": 1e3 * final_transistor,
        "vref_final_model_mv": 1e3 * final_model,
        "vref_code0000_mv": 1e3 * final_parameter,
    }
    figures.update(rewake_figures([settle for _, settle in transistor[1:]],
                                  [settle for _, settle in model_wakes[1:]]))

    # No time constant or fit quality where the tail is a measured zero
    if tail.found:
        figures["bias_tau_ns"] = 1e9 * bias_tau
        figures["bias_fit_r2"] = tail.r2
    return figures


def main():
    inputs = command_inputs("model")
    if inputs is None:
        return 2
    folder, header, netlist = inputs
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        print("model: SIGNOFF_VDD is not set; run through the sign-off command", file=sys.stderr)
        return 2
    except ValueError:
        print(f"model: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 2

    try:
        figures = measure_all(folder, header, netlist, vdd)
    except (BenchError, measure.MeasureError, LoopError, NetlistError, OSError) as error:
        print(f"model: {error}; see the logs in {folder}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
