import argparse
import sys

from reducers.cli import figure, input_paths, run
from reducers.singletone import step_gains
from reducers.table import ReducerError
from reducers.twotone import band_name


def reduce(path, steps_path):
    frequency, tone_dbm, gain_db = step_gains(path, steps_path)
    if len(tone_dbm) != 2:
        raise ReducerError(f"{steps_path}: {len(tone_dbm)} steps, expected a low and a high level")
    name = band_name(frequency, frequency)
    return [figure(path, f"gain_{name}_db", gain_db[0]),
            figure(path, f"compression_{name}_db", gain_db[0] - gain_db[1]),
            figure(path, "low_dbm", tone_dbm[0]),
            figure(path, "high_dbm", tone_dbm[1])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.compression", description="gain lost from a low to a high level")
    parser.add_argument("files", nargs="*", metavar="FILE", help="singletone.dat steps.dat")
    return run("reducers.compression", parser,
               lambda arguments: reduce(*input_paths(arguments.files, ["singletone.dat", "steps.dat"])),
               argv)


if __name__ == "__main__":
    sys.exit(main())
