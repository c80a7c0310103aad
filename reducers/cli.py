import math
import os
import pathlib
import sys

from reducers.table import ReducerError


def input_paths(files, names):
    if files:
        if len(files) != len(names):
            raise ReducerError(f"expected {len(names)} input file(s) ({' '.join(names)}), got {len(files)}")
        return [pathlib.Path(file) for file in files]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ReducerError("no input file given and SIGNOFF_DIR is not set")
    return [pathlib.Path(folder) / name for name in names]


def figure(path, name, value):
    if not math.isfinite(value):
        raise ReducerError(f"{path}: {name} is not finite ({value})")
    return f"{name} = {round(value, 4) + 0.0:.4f}"


def run(program, parser, reduce, argv):
    arguments = parser.parse_args(argv)
    try:
        lines = reduce(arguments)
    except ReducerError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0
