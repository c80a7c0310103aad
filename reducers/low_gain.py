import argparse
import sys

from reducers.cli import figure, input_paths, run
from reducers.sparam import measure


def reduce(high_path, low_path):
    high, low = measure(high_path), measure(low_path)
    return [
        figure(low_path, "gain_step_2g44_db", high["s21_2g44_db"] - low["s21_2g44_db"]),
        figure(low_path, "gain_step_5g25_db", high["s21_5g25_db"] - low["s21_5g25_db"]),
        figure(low_path, "low_s21_2g44_db", low["s21_2g44_db"]),
        figure(low_path, "low_s21_5g25_db", low["s21_5g25_db"]),
        figure(low_path, "low_s11_low_max_db", low["s11_low_max_db"]),
        figure(low_path, "low_s11_high_max_db", low["s11_high_max_db"]),
        figure(low_path, "low_k_min", low["k_min"]),
        figure(low_path, "low_delta_max", low["delta_max"]),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.low_gain", description="gain step and low-gain S-parameters")
    parser.add_argument("files", nargs="*", metavar="FILE", help="sparam.dat sparam_low.dat")
    return run("reducers.low_gain", parser,
               lambda arguments: reduce(*input_paths(arguments.files, ["sparam.dat", "sparam_low.dat"])), argv)


if __name__ == "__main__":
    sys.exit(main())
