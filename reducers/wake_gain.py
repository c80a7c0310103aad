import argparse
import sys

import numpy as np

from reducers.cli import figure, input_paths, run
from reducers.enable import crossings
from reducers.function import tone
from reducers.startup import supply_voltage
from reducers.table import ReducerError, read_table


def block_gains(time, v_out, v_source, frequency, block):
    """Gain in each block of BLOCK seconds, hann-weighted and read at the tone; returns block ends and dB."""
    step = np.median(np.diff(time))
    if np.any(np.abs(np.diff(time) - step) > 1e-3 * step):
        raise ReducerError("time is not uniformly sampled")
    if frequency >= 0.5 / step:
        raise ReducerError(f"{frequency / 1e9:g} GHz is above the Nyquist frequency")
    count = int(round(block / step))
    if count * frequency * step < 4:
        raise ReducerError(f"a {block:g} s block holds under four periods of {frequency / 1e9:g} GHz")
    weights = np.hanning(count)
    ends, gains = [], []
    for first in range(0, len(time) - count + 1, count):
        chosen = slice(first, first + count)
        source = tone(time[chosen], v_source[chosen], weights, frequency)
        if source <= 0:
            raise ReducerError(f"v_source has no tone at {frequency / 1e9:g} GHz near {time[first]:g} s")
        out = tone(time[chosen], v_out[chosen], weights, frequency)
        ends.append(time[first + count - 1])
        gains.append(20 * np.log10(2 * max(out, 1e-30) / source))
    if len(gains) < 2:
        raise ReducerError(f"run of {time[-1] - time[0]:g} s holds fewer than two {block:g} s blocks")
    return np.array(ends), np.array(gains)


def settling(ends, gains, edge, stop, band, final_span, final_spread, where):
    """Final gain of the blocks that end from EDGE to STOP, and the time from EDGE until the gain stays
    within BAND of it."""
    inside = np.flatnonzero((ends >= edge) & (ends <= stop))
    if len(inside) < 2:
        raise ReducerError(f"{where}: fewer than two whole blocks between {edge:g} and {stop:g} s")
    ends, gains = ends[inside], gains[inside]

    # final gain from the last blocks, which must agree
    last = ends > ends[-1] - final_span
    spread = gains[last].max() - gains[last].min()
    if spread > final_spread:
        raise ReducerError(f"{where}: the gain still moves by {spread:.2f} dB over the last {1e9 * final_span:g} ns")
    final = np.mean(gains[last])
    outside = np.flatnonzero(np.abs(gains - final) > band)
    if len(outside) and outside[-1] == len(gains) - 1:
        raise ReducerError(f"{where}: the last block is more than {band:g} dB from the final gain")
    settle = ends[outside[-1] + 1] - edge if len(outside) else 0.0
    return final, max(settle, 0.0)


def reduce(path, vdd, frequency, block, band, final_span, final_spread):
    table = read_table(path, "time")
    time = table.scale
    v_out, v_source = table.real("v_out"), table.real("v_source")
    vdd = supply_voltage(vdd)

    edges = crossings(time, table.real("en_pin"), vdd / 2)
    found = tuple(direction for _, direction in edges)
    if found != ("rise",):
        raise ReducerError(f"{path}: en should rise once, found {' '.join(found) or 'no edge'}")
    rise = edges[0][0]

    ends, gains = block_gains(time, v_out, v_source, frequency, block)
    asleep = ends < rise
    if not asleep.any():
        raise ReducerError(f"{path}: no whole block before en rises at {rise:g} s")
    final, settle = settling(ends, gains, rise, ends[-1], band, final_span, final_spread, path)
    return [figure(path, "gain_sleep_db", gains[np.flatnonzero(asleep)[-1]]),
            figure(path, "gain_final_db", final),
            figure(path, "gain_settle_ns", 1e9 * settle)]


def tone_gain_main(name, description, data_file, reduction, argv, span="the span"):
    """Command line of a tone gain reducer: the data file, the supply, and how the gain is read and settled."""
    parser = argparse.ArgumentParser(prog=name, description=description)
    parser.add_argument("files", nargs="*", metavar="FILE", help=data_file)
    parser.add_argument("--vdd", help="supply voltage in V (default SIGNOFF_VDD)")
    parser.add_argument("--frequency", type=float, default=5.25e9, help="tone frequency in Hz")
    parser.add_argument("--block-ns", type=float, default=2, help="length of each gain reading")
    parser.add_argument("--band-db", type=float, default=1, help="band around the final gain")
    parser.add_argument("--final-ns", type=float, default=20, help=f"{span} at the end that gives the final gain")
    parser.add_argument("--final-spread-db", type=float, default=0.2, help="largest spread of the gain over that span")
    return run(name, parser,
               lambda arguments: reduction(*input_paths(arguments.files, [data_file]), arguments.vdd,
                                           arguments.frequency, 1e-9 * arguments.block_ns, arguments.band_db,
                                           1e-9 * arguments.final_ns, arguments.final_spread_db),
               argv)


def main(argv=None):
    return tone_gain_main("reducers.wake_gain", "tone gain through a wake-up", "wake_gain.dat", reduce, argv)


if __name__ == "__main__":
    sys.exit(main())
