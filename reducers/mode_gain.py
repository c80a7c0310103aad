import sys

from reducers.cli import figure
from reducers.enable import crossings
from reducers.startup import supply_voltage
from reducers.table import ReducerError, read_table
from reducers.wake_gain import block_gains, settling, tone_gain_main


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
    return tone_gain_main("reducers.mode_gain", "tone gain through a gain mode change", "mode_gain.dat", reduce, argv,
                          span="the span of each mode")


if __name__ == "__main__":
    sys.exit(main())
