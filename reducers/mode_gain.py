import argparse
import sys

from reducers.cli import figure, input_paths, run
from reducers.enable import crossings
from reducers.startup import supply_voltage
from reducers.table import ReducerError, read_table
from reducers.wake_gain import block_gains, settling


def reduce(path, vdd, frequency, block, band, final_span, final_spread):
    table = read_table(path, "time")
    time = table.scale
    v_out, v_source = table.real("v_out"), table.real("v_source")

    edges = crossings(time, table.real("low_gain_pin"), supply_voltage(vdd) / 2)
    found = tuple(direction for _, direction in edges)
    if found != ("rise", "fall"):
        raise ReducerError(f"{path}: low_gain should rise and fall, found {' '.join(found) or 'no edge'}")
    (rise, _), (fall, _) = edges

    ends, gains = block_gains(time, v_out, v_source, frequency, block)
    low, to_low = settling(ends, gains, rise, fall, band, final_span, final_spread, f"{path}: in low gain")
    high, to_high = settling(ends, gains, fall, ends[-1], band, final_span, final_spread, f"{path}: in high gain")
    return [figure(path, "final_low_db", low),
            figure(path, "settle_low_ns", 1e9 * to_low),
            figure(path, "final_high_db", high),
            figure(path, "settle_high_ns", 1e9 * to_high),
            figure(path, "low_span_ns", 1e9 * (fall - rise)),
            figure(path, "high_span_ns", 1e9 * (time[-1] - fall))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.mode_gain", description="tone gain through a gain mode change")
    parser.add_argument("files", nargs="*", metavar="FILE", help="mode_gain.dat")
    parser.add_argument("--vdd", help="supply voltage in V (default SIGNOFF_VDD)")
    parser.add_argument("--frequency", type=float, default=5.25e9, help="tone frequency in Hz")
    parser.add_argument("--block-ns", type=float, default=2, help="length of each gain reading")
    parser.add_argument("--band-db", type=float, default=1, help="band around the final gain of each mode")
    parser.add_argument("--final-ns", type=float, default=20, help="span at the end of each mode that gives its final gain")
    parser.add_argument("--final-spread-db", type=float, default=0.2, help="largest spread of the gain over that span")
    return run("reducers.mode_gain", parser,
               lambda arguments: reduce(*input_paths(arguments.files, ["mode_gain.dat"]), arguments.vdd,
                                        arguments.frequency, 1e-9 * arguments.block_ns, arguments.band_db,
                                        1e-9 * arguments.final_ns, arguments.final_spread_db),
               argv)


if __name__ == "__main__":
    sys.exit(main())
