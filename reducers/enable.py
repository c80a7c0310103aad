import argparse
import sys

import numpy as np
from scipy.integrate import trapezoid

from reducers.cli import figure, input_paths, run
from reducers.startup import read_operating_point, supply_voltage
from reducers.table import ReducerError, read_table

NODES = ("in1", "out1", "in2", "out2", "vbp", "pgate1", "pgate2")
PATTERN = ("fall", "rise", "fall", "rise")


def crossings(time, level, threshold):
    """Times and directions at which LEVEL crosses THRESHOLD, interpolated between samples."""
    above = level > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        low, high = level[index], level[index + 1]
        share = (threshold - low) / (high - low)
        found.append((time[index] + share * (time[index + 1] - time[index]), "rise" if above[index + 1] else "fall"))
    return found


def window_mean(time, values, start, length):
    stop = start + length
    if start < time[0] or stop > time[-1]:
        raise ReducerError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    edge_time = np.concatenate(([start], time[inside], [stop]))
    edge_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return trapezoid(edge_values, edge_time) / length


def wake_time(time, table, operating_point, begin, end, band, current_share, nodes=NODES):
    """Time from BEGIN until every node and the supply current (unless CURRENT_SHARE is None) stay near the
    running operating point.

    Returns the time, the signal that settled last and whether the window ended first."""
    inside = (time >= begin) & (time < end)
    if inside.sum() < 2:
        raise ReducerError(f"no samples between {begin:g} and {end:g} s")
    window = time[inside]
    last_outside, last_name = -1, None
    signals = [(name, table.real(name), band) for name in nodes]
    if current_share is not None:
        current = operating_point["supply_current"]
        signals.append(("supply_current", table.real("supply_current"), current_share * current))
    for name, values, limit in signals:
        reference = operating_point[name]
        outside = np.flatnonzero(np.abs(values[inside] - reference) > limit)
        if len(outside) and outside[-1] > last_outside:
            last_outside, last_name = outside[-1], name
    if last_outside < 0:
        return 0.0, None, False
    if last_outside == len(window) - 1:
        return end - begin, last_name, True
    return window[last_outside + 1] - begin, last_name, False


def read_run(paths, vdd, pattern, wanted):
    """The run's table, the running operating point and the en edges at half the supply, which must follow pattern."""
    enable_path, op_path = paths
    table = read_table(enable_path, "time")
    operating_point = read_operating_point(op_path, NODES)
    edges = crossings(table.scale, table.real("en_pin"), supply_voltage(vdd) / 2)
    found = tuple(direction for _, direction in edges)
    if found != pattern:
        raise ReducerError(f"{enable_path}: en should {wanted}, found {' '.join(found) or 'no edge'}")
    return enable_path, table, operating_point, edges


def reduce(paths, vdd, sleep_delay, sleep_window, band, current_share):
    enable_path, table, operating_point, edges = read_run(paths, vdd, PATTERN, "fall, rise, fall and rise")
    time = table.scale
    (fall_long, _), (rise_long, _), (fall_short, _), (rise_short, _) = edges
    if rise_long < fall_long + sleep_delay + sleep_window:
        raise ReducerError(f"{enable_path}: en is low for {1e9 * (rise_long - fall_long):.0f} ns, shorter than the "
                           f"{1e9 * (sleep_delay + sleep_window):.0f} ns of delay and sleep current window")

    sleep = window_mean(time, table.real("supply_current"), fall_long + sleep_delay, sleep_window)
    lines = [figure(enable_path, "sleep_current_ua", 1e6 * sleep)]
    windows = (("wake_ns", rise_long, fall_short), ("wake_short_ns", rise_short, time[-1]))
    wake_lines, notes = wake_figures(enable_path, table, operating_point, windows, band, current_share)
    lines += wake_lines
    lines.append(figure(enable_path, "short_sleep_ns", 1e9 * (rise_short - fall_short)))
    return lines + notes


def wake_figures(path, table, operating_point, windows, band, current_share):
    lines, notes = [], []
    for name, begin, end in windows:
        settle, last, unsettled = wake_time(table.scale, table, operating_point, begin, end, band, current_share)
        lines.append(figure(path, name, 1e9 * settle))
        if unsettled:
            notes.append(f"note: {name}: {last} is still outside its band at the end of the "
                         f"{1e9 * (end - begin):.0f} ns window, so the figure is a lower bound")
        elif last:
            notes.append(f"note: {name}: {last} settles last")
    return lines, notes


def reduce_held(paths, vdd, margin, sleep_window, band, current_share):
    """En low from the start, while the supply ramps, then one rise."""
    enable_path, table, operating_point, edges = read_run(paths, vdd, ("rise",), "rise once")
    time = table.scale
    rise = edges[0][0]

    # sleep current just before the rise
    sleep = window_mean(time, table.real("supply_current"), rise - margin - sleep_window, sleep_window)
    lines = [figure(enable_path, "held_sleep_current_ua", 1e6 * sleep)]
    wake_lines, notes = wake_figures(enable_path, table, operating_point, (("wake_ns", rise, time[-1]),),
                                     band, current_share)
    return lines + wake_lines + notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.enable", description="sleep current and wake-up time")
    parser.add_argument("files", nargs="*", metavar="FILE", help="enable.dat op.dat")
    parser.add_argument("--vdd", help="supply voltage in V (default SIGNOFF_VDD)")
    parser.add_argument("--sleep-delay-ns", type=float, default=2000, help="sleep current window start after en falls")
    parser.add_argument("--sleep-window-ns", type=float, default=200, help="sleep current window")
    parser.add_argument("--band-mv", type=float, default=10, help="band around each node's running value")
    parser.add_argument("--current-pct", type=float, default=2, help="band around the running supply current")
    parser.add_argument("--held", action="store_true", help="en low from the start and raised once")
    parser.add_argument("--held-margin-ns", type=float, default=100, help="gap from the held sleep window to the rise")

    def reduce_arguments(arguments):
        paths = input_paths(arguments.files, ["enable.dat", "op.dat"])
        band, share = 1e-3 * arguments.band_mv, 1e-2 * arguments.current_pct
        if arguments.held:
            return reduce_held(paths, arguments.vdd, 1e-9 * arguments.held_margin_ns,
                               1e-9 * arguments.sleep_window_ns, band, share)
        return reduce(paths, arguments.vdd, 1e-9 * arguments.sleep_delay_ns, 1e-9 * arguments.sleep_window_ns,
                      band, share)

    return run("reducers.enable", parser, reduce_arguments, argv)


if __name__ == "__main__":
    sys.exit(main())
