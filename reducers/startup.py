import argparse
import math
import os
import sys

import numpy as np
from scipy.integrate import trapezoid

from reducers.cli import figure, input_paths, run
from reducers.table import ReducerError, number, read_table, read_text

NODES = ("in1", "out1", "in2", "out2", "vbp")
STATE_LIMIT_MV = 10
SUPPLY_LIMIT_PCT = 5


def read_operating_point(path, nodes=NODES):
    values = {}
    for line, text in enumerate(read_text(path).splitlines(), 1):
        fields = [field for field in text.split() if field != "="]
        if not fields:
            continue
        if len(fields) != 2:
            raise ReducerError(f"{path}: line {line}: expected 'name value'")
        name, value = fields
        if name in values:
            raise ReducerError(f"{path}: line {line}: {name} given twice")
        values[name] = number(value, path, line)
    if not values:
        raise ReducerError(f"{path}: empty file")
    for name in nodes + ("supply_current",):
        if name not in values:
            raise ReducerError(f"{path}: no value for {name}")
    if values["supply_current"] <= 0:
        raise ReducerError(f"{path}: supply_current is not positive")
    return values


def supply_voltage(option):
    text = option if option is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ReducerError("no supply voltage (give --vdd or set SIGNOFF_VDD)")
    try:
        vdd = float(text)
    except ValueError:
        raise ReducerError(f"supply voltage '{text}' is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise ReducerError(f"supply voltage {text} is not a positive number")
    return vdd


def mean_current(time, current, window):
    start = time[-1] - window
    if start < time[0]:
        raise ReducerError(f"run of {time[-1] - time[0]:g} s is shorter than the {window:g} s power window")
    inside = time > start
    edge_time = np.concatenate(([start], time[inside]))
    edge_current = np.concatenate(([np.interp(start, time, current)], current[inside]))
    return trapezoid(edge_current, edge_time) / window


def settle_time(time, waveforms, begin, band):
    outside = np.zeros(len(time), dtype=bool)
    for values in waveforms:
        outside |= np.abs(values - values[-1]) > band
    outside &= time >= begin
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    return time[min(last + 1, len(time) - 1)] - begin


def reduce(paths, vdd, window, band):
    startup_path, op_path = paths
    table = read_table(startup_path, "time")
    time = table.scale
    waveforms = {name: table.real(name) for name in NODES}
    vdd_pin, current = table.real("vdd_pin"), table.real("supply_current")
    operating_point = read_operating_point(op_path)
    vdd = supply_voltage(vdd)

    # supply reaches 90 %
    if vdd_pin[-1] <= 0:
        raise ReducerError(f"{startup_path}: final vdd_pin is not positive")
    t90 = time[int(np.argmax(vdd_pin >= 0.9 * vdd_pin[-1]))]

    # power and agreement with the running operating point
    mean = mean_current(time, current, window)
    state_error = max(abs(waveforms[name][-1] - operating_point[name]) for name in NODES)
    supply_error = 100 * abs(mean - operating_point["supply_current"]) / operating_point["supply_current"]

    settle = settle_time(time, waveforms.values(), t90, band)
    lines = [figure(startup_path, "power_mw", 1e3 * vdd * mean),
             figure(startup_path, "state_error_mv", 1e3 * state_error),
             figure(startup_path, "supply_error_pct", supply_error)]

    # withhold settle_ns unless the final state matches the running operating point,
    # because a core that never starts sits flat at its dead values and settles at once
    if 1e3 * state_error <= STATE_LIMIT_MV and supply_error <= SUPPLY_LIMIT_PCT:
        lines.insert(0, figure(startup_path, "settle_ns", 1e9 * settle))
    else:
        lines.append(f"note: final state differs from the running operating point by {1e3 * state_error:.1f} mV / "
                     f"{supply_error:.1f} %, settle_ns withheld")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.startup", description="start-up settling and power")
    parser.add_argument("files", nargs="*", metavar="FILE", help="startup.dat op.dat")
    parser.add_argument("--vdd", help="supply voltage in V (default SIGNOFF_VDD)")
    parser.add_argument("--window-ns", type=float, default=200, help="power window at the end of the run")
    parser.add_argument("--band-mv", type=float, default=10, help="settling band around each final value")
    return run("reducers.startup", parser,
               lambda arguments: reduce(input_paths(arguments.files, ["startup.dat", "op.dat"]), arguments.vdd,
                                        1e-9 * arguments.window_ns, 1e-3 * arguments.band_mv),
               argv)


if __name__ == "__main__":
    sys.exit(main())
