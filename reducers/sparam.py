import argparse
import sys

import numpy as np
import skrf

from reducers.cli import figure, input_paths, run
from reducers.table import EDGE_TOLERANCE, ReducerError, read_table

LOW_BAND = (2.40e9, 2.48e9)
HIGH_BAND = (5.15e9, 5.35e9)
STABILITY_SPAN = (0.1e9, 15e9)


def decibel(values):
    return 20 * np.log10(np.abs(values))


def measure(path):
    """The S-parameter figures of one sparam.dat, by name."""
    table = read_table(path, "frequency")
    frequency = table.scale
    s11, s21 = table.complex("s_1_1"), table.complex("s_2_1")
    s12, s22 = table.complex("s_1_2"), table.complex("s_2_2")

    low, high = STABILITY_SPAN
    if frequency[0] > low + EDGE_TOLERANCE or frequency[-1] < high - EDGE_TOLERANCE:
        raise ReducerError(f"{path}: covers {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                           f"expected {low / 1e9:g} to {high / 1e9:g} GHz")

    # two-port and stability
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    delta = np.abs(network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0])
    span = table.span(low, high, "0.1 to 15 GHz")

    # band figures
    with np.errstate(divide="ignore"):
        s21_low = decibel(table.at(s21, 2.44e9, "s_2_1"))
        s21_high = decibel(table.at(s21, 5.25e9, "s_2_1"))
        s21_notch = decibel(table.at(s21, 3.5e9, "s_2_1"))
        s11_low = decibel(s11[table.span(*LOW_BAND, "2.40 to 2.48 GHz")]).max()
        s11_high = decibel(s11[table.span(*HIGH_BAND, "5.15 to 5.35 GHz")]).max()

    return {
        "s21_2g44_db": s21_low,
        "s21_5g25_db": s21_high,
        "s21_3g5_db": s21_notch,
        "notch_rejection_db": s21_low - s21_notch,
        "s11_low_max_db": s11_low,
        "s11_high_max_db": s11_high,
        "k_min": network.stability[span].min(),
        "delta_max": delta[span].max(),
        "gain_balance_db": abs(s21_low - s21_high),
    }


def reduce(path):
    return [figure(path, name, value) for name, value in measure(path).items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.sparam", description="S-parameter figures")
    parser.add_argument("files", nargs="*", metavar="FILE", help="sparam.dat")
    return run("reducers.sparam", parser, lambda arguments: reduce(*input_paths(arguments.files, ["sparam.dat"])), argv)


if __name__ == "__main__":
    sys.exit(main())
