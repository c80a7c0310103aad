import argparse
import sys

import numpy as np

from reducers.cli import figure, input_paths, run
from reducers.table import ReducerError, read_table

TONES = (("gain_2g44_db", 2.44e9), ("gain_5g25_db", 5.25e9))

# hann sidelobes fall below -100 dB beyond about 40 bins
LEAST_SEPARATION_BINS = 40


def window_samples(path, start, window):
    """Return the time, v_out and v_source samples of the window."""
    table = read_table(path, "time")
    time = table.scale
    v_out, v_source = table.real("v_out"), table.real("v_source")
    if len(time) < 2:
        raise ReducerError(f"{path}: a single time point")

    # sampling and window
    steps = np.diff(time)
    step = np.median(steps)
    if np.any(np.abs(steps - step) > 1e-3 * step):
        raise ReducerError(f"{path}: time is not uniformly sampled")
    count = int(round(window / step))
    if abs(count * step - window) > 1e-3 * step:
        raise ReducerError(f"{path}: window of {window:g} s is not a whole number of {step:g} s steps")
    first = int(np.searchsorted(time, start - 1e-3 * step))
    if time[0] > start + 1e-3 * step or first + count > len(time):
        raise ReducerError(f"{path}: covers {time[0]:g} to {time[-1]:g} s, "
                           f"window is {start:g} to {start + window:g} s")
    if abs(time[first] - start) > 1e-3 * step:
        raise ReducerError(f"{path}: window start {start:g} s is not on the sample grid")
    chosen = slice(first, first + count)
    return time[chosen], v_out[chosen], v_source[chosen], step


def tone(time, wave, weights, frequency):
    """Peak amplitude of one tone, from the windowed samples at its own frequency."""
    rotation = np.exp(-2j * np.pi * frequency * time)
    return 2 * abs(np.sum(weights * wave * rotation)) / np.sum(weights)


def reduce(path, start, window):
    time, v_out, v_source, step = window_samples(path, start, window)

    # a hann window, because the window holds no whole number of periods of either tone
    weights = np.hanning(len(time))
    separation = abs(TONES[1][1] - TONES[0][1]) * window
    if separation < LEAST_SEPARATION_BINS:
        raise ReducerError(f"{path}: a {window:g} s window resolves the tones by only {separation:.1f} bins")
    peak = np.abs(v_source).max()

    figures, gains = [], []
    for name, frequency in TONES:
        if frequency >= 0.5 / step:
            raise ReducerError(f"{path}: {frequency / 1e9:g} GHz is above the Nyquist frequency")
        out = tone(time, v_out, weights, frequency)
        source = tone(time, v_source, weights, frequency)
        if source <= 1e-3 * peak:
            raise ReducerError(f"{path}: v_source has no tone at {frequency / 1e9:g} GHz")
        gain = 20 * np.log10(2 * out / source) if out > 0 else -np.inf
        figures.append(figure(path, name, gain))
        gains.append(gain)
    figures.append(figure(path, "gain_min_db", min(gains)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.function", description="band gains from the two-tone transient")
    parser.add_argument("files", nargs="*", metavar="FILE", help="function.dat")
    parser.add_argument("--start", type=float, default=8e-9, help="window start in s")
    parser.add_argument("--window", type=float, default=20e-9, help="window length in s")
    return run("reducers.function", parser,
               lambda arguments: reduce(*input_paths(arguments.files, ["function.dat"]), arguments.start, arguments.window),
               argv)


if __name__ == "__main__":
    sys.exit(main())
