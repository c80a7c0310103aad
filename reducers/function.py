import argparse
import sys

import numpy as np

from reducers.cli import figure, input_paths, run
from reducers.table import ReducerError, pick, read_table

TONES = (("gain_2g44_db", 2.44e9), ("gain_5g25_db", 5.25e9))


def spectra(path, start, window):
    """Return the bins and the spectra of v_out and v_source over the window."""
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

    # spectra on the window grid
    bins = np.fft.rfftfreq(count, step)
    return bins, np.fft.rfft(v_out[first:first + count]), np.fft.rfft(v_source[first:first + count])


def reduce(path, start, window):
    bins, out_spectrum, source_spectrum = spectra(path, start, window)

    figures, gains = [], []
    for name, frequency in TONES:
        if frequency >= bins[-1]:
            raise ReducerError(f"{path}: {frequency / 1e9:g} GHz is above the Nyquist frequency")
        out = abs(pick(bins, out_spectrum, frequency, path))
        source = abs(pick(bins, source_spectrum, frequency, path))
        if source <= 1e-3 * np.abs(source_spectrum[1:]).max():
            raise ReducerError(f"{path}: v_source has no tone at {frequency / 1e9:g} GHz")
        gain = 20 * np.log10(2 * out / source) if out > 0 else -np.inf
        figures.append(figure(path, name, gain))
        gains.append(gain)
    figures.append(figure(path, "gain_min_db", min(gains)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.function", description="band gains from the two-tone transient")
    parser.add_argument("files", nargs="*", metavar="FILE", help="function.dat")
    parser.add_argument("--start", type=float, default=50e-9, help="window start in s")
    parser.add_argument("--window", type=float, default=100e-9, help="window length in s")
    return run("reducers.function", parser,
               lambda arguments: reduce(*input_paths(arguments.files, ["function.dat"]), arguments.start, arguments.window),
               argv)


if __name__ == "__main__":
    sys.exit(main())
