import argparse
import math
import sys

import numpy as np

from reducers.cli import figure, input_paths, run
from reducers.function import window_samples
from reducers.table import ReducerError, pick

LOAD_OHM = 50.0


def dbm(amplitude):
    """Power in dBm of a sine of this peak amplitude across the load."""
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3) if amplitude > 0 else -math.inf


def read_tones(path):
    """Return the lower tone, the upper tone and the available power per tone that the deck wrote."""
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise ReducerError(f"{path}: {error.strerror}") from error
    try:
        low, high, tone_dbm = (float(field) for field in fields)
    except ValueError as error:
        raise ReducerError(f"{path}: expected three numbers, got '{' '.join(fields)}'") from error
    return low, high, tone_dbm


def spectra(path, start, window):
    """Return the bins and the spectra of v_out and v_source over the window."""
    time, v_out, v_source, step = window_samples(path, start, window)
    return np.fft.rfftfreq(len(time), step), np.fft.rfft(v_out), np.fft.rfft(v_source)


def band_name(low, high):
    """Name a band by its centre in GHz, 2g44 for 2.44 GHz."""
    centre = round((low + high) / 2 / 1e7)
    return f"{centre // 100}g{centre % 100:02d}"


def reduce(path, tones_path, start, window):
    low, high, tone_dbm = read_tones(tones_path)
    name = band_name(low, high)
    bins, out_spectrum, source_spectrum = spectra(path, start, window)
    count = 2 * (len(bins) - 1)
    if high <= low:
        raise ReducerError(f"tones {low:g} and {high:g} Hz are not in rising order")
    for frequency in (2 * low - high, 2 * high - low):
        if frequency <= 0 or frequency >= bins[-1]:
            raise ReducerError(f"{path}: third-order product at {frequency / 1e9:g} GHz is outside the spectrum")

    # single-sided peak amplitudes
    def amplitude(spectrum, frequency):
        return 2 * abs(pick(bins, spectrum, frequency, path)) / count

    # the source must carry the stated tone power, open-circuit amplitude 2 sqrt(2 R P)
    expected = 2 * math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (tone_dbm / 10))
    for frequency in (low, high):
        found = amplitude(source_spectrum, frequency)
        if abs(found / expected - 1) > 0.02:
            raise ReducerError(f"{path}: v_source tone at {frequency / 1e9:g} GHz is {found:.4g} V, "
                               f"{tone_dbm:g} dBm needs {expected:.4g} V")
    fundamental = [dbm(amplitude(out_spectrum, frequency)) for frequency in (low, high)]
    products = [dbm(amplitude(out_spectrum, 2 * low - high)), dbm(amplitude(out_spectrum, 2 * high - low))]
    if not all(math.isfinite(value) for value in fundamental + products):
        raise ReducerError(f"{path}: a tone or product has no power")

    # the worse side of each pair sets the figure
    iip3 = min(tone_dbm + (fundamental[side] - products[side]) / 2 for side in (0, 1))
    gain = min(fundamental) - tone_dbm
    return [figure(path, f"iip3_{name}_dbm", iip3),
            figure(path, f"gain_{name}_db", gain),
            figure(path, f"im3_{name}_dbc", max(products) - min(fundamental))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.twotone", description="IIP3 from a two-tone transient")
    parser.add_argument("files", nargs="*", metavar="FILE", help="twotone.dat tones.dat")
    parser.add_argument("--start", type=float, default=50e-9, help="window start in s")
    parser.add_argument("--window", type=float, default=100e-9, help="window length in s")
    return run("reducers.twotone", parser,
               lambda arguments: reduce(*input_paths(arguments.files, ["twotone.dat", "tones.dat"]),
                                        arguments.start, arguments.window),
               argv)


if __name__ == "__main__":
    sys.exit(main())
