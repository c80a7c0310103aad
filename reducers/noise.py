import argparse
import sys

import numpy as np
from scipy.constants import k as boltzmann

from reducers.cli import figure, input_paths, run
from reducers.table import ReducerError, read_table

SOURCE_NOISE = 4 * boltzmann * 290 * 50


def reduce(path):
    table = read_table(path, "frequency")
    density = table.real("inoise_spectrum")
    if np.any(density < 0):
        raise ReducerError(f"{path}: negative inoise_spectrum")

    figures = []
    for name, frequency in (("nf_2g44_db", 2.44e9), ("nf_5g25_db", 5.25e9)):
        voltage = table.at(density, frequency, "inoise_spectrum")
        figures.append(figure(path, name, 10 * np.log10(1 + voltage**2 / SOURCE_NOISE)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.noise", description="noise figure from .noise")
    parser.add_argument("files", nargs="*", metavar="FILE", help="noise.dat")
    return run("reducers.noise", parser, lambda arguments: reduce(*input_paths(arguments.files, ["noise.dat"])), argv)


if __name__ == "__main__":
    sys.exit(main())
