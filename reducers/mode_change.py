import argparse
import sys

from reducers.cli import figure, input_paths, run
from reducers.enable import crossings, wake_time
from reducers.startup import read_operating_point, supply_voltage
from reducers.table import ReducerError, read_table

NODES = ("in1", "out1", "in2", "out2")


def reduce(paths, vdd, band):
    mode_path, op_path = paths
    table = read_table(mode_path, "time")
    time = table.scale
    operating_point = read_operating_point(op_path, NODES)
    edges = crossings(time, table.real("low_gain_pin"), supply_voltage(vdd) / 2)
    found = tuple(direction for _, direction in edges)
    if found != ("rise", "fall"):
        raise ReducerError(f"{mode_path}: low_gain should rise and fall, found {' '.join(found) or 'no edge'}")
    (rise, _), (fall, _) = edges

    lines = []
    for name, begin, end in (("to_low_ns", rise, fall), ("to_high_ns", fall, time[-1])):
        settle, last, unsettled = wake_time(time, table, operating_point, begin, end, band, None, NODES)
        if unsettled:
            raise ReducerError(f"{mode_path}: {last} is still more than {1e3 * band:g} mV from the running "
                               f"operating point {1e9 * (end - begin):.0f} ns after low_gain crosses vdd/2")
        lines.append(figure(mode_path, name, 1e9 * settle))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.mode_change", description="settling after a gain mode change")
    parser.add_argument("files", nargs="*", metavar="FILE", help="mode.dat op.dat")
    parser.add_argument("--vdd", help="supply voltage in V (default SIGNOFF_VDD)")
    parser.add_argument("--band-mv", type=float, default=10, help="band around each node's running value")
    return run("reducers.mode_change", parser,
               lambda arguments: reduce(input_paths(arguments.files, ["mode.dat", "op.dat"]), arguments.vdd,
                                        1e-3 * arguments.band_mv),
               argv)


if __name__ == "__main__":
    sys.exit(main())
