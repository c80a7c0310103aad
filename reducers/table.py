import math

import numpy as np

MATCH_TOLERANCE = 1e6
EDGE_TOLERANCE = 1e3


class ReducerError(Exception):
    pass


class Table:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns
        self.scale_name = next(iter(columns))
        self.scale = columns[self.scale_name]

    def __getitem__(self, name):
        if name not in self.columns:
            raise ReducerError(f"{self.path}: no column {name}")
        return self.columns[name]

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise ReducerError(f"{self.path}: column {name} is real, expected re and im")
        return values

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise ReducerError(f"{self.path}: column {name} is complex, expected real")
        return values

    def at(self, values, point, label):
        return pick(self.scale, values, point, f"{self.path}: {label}")

    def span(self, low, high, label):
        inside = (self.scale >= low - EDGE_TOLERANCE) & (self.scale <= high + EDGE_TOLERANCE)
        if not inside.any():
            raise ReducerError(f"{self.path}: no point in {label}")
        return inside


def read_text(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read()
    except FileNotFoundError:
        raise ReducerError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ReducerError(f"{path}: not a text file") from None
    except OSError as error:
        raise ReducerError(f"{path}: cannot read ({error.strerror})") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise ReducerError(f"{path}: line {line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReducerError(f"{path}: line {line}: {text} is not finite")
    return value


def read_table(path, scale_name):
    lines = [(line, text.split()) for line, text in enumerate(read_text(path).splitlines(), 1)]
    lines = [(line, fields) for line, fields in lines if fields]
    if not lines:
        raise ReducerError(f"{path}: empty file")

    # header, complex vectors repeat their name
    header = lines[0][1]
    if header[0] != scale_name:
        raise ReducerError(f"{path}: first column is '{header[0]}', expected {scale_name}")
    groups = []
    for name in header[1:]:
        if groups and groups[-1][0] == name and groups[-1][1] == 1:
            groups[-1][1] = 2
        elif any(group[0] == name for group in groups) or name == scale_name:
            raise ReducerError(f"{path}: column {name} appears more than once")
        else:
            groups.append([name, 1])

    rows = lines[1:]
    if not rows:
        raise ReducerError(f"{path}: header only, no data")
    data = np.empty((len(rows), len(header)))
    for row, (line, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise ReducerError(f"{path}: line {line}: {len(fields)} fields, expected {len(header)}")
        data[row] = [number(field, path, line) for field in fields]

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        line = rows[int(np.argmax(np.diff(scale) <= 0)) + 1][0]
        raise ReducerError(f"{path}: line {line}: {scale_name} does not increase")

    columns = {scale_name: scale}
    position = 1
    for name, width in groups:
        if width == 2:
            columns[name] = data[:, position] + 1j * data[:, position + 1]
        else:
            columns[name] = data[:, position]
        position += width
    return Table(path, columns)


def pick(scale, values, point, label, tolerance=MATCH_TOLERANCE):
    index = int(np.argmin(np.abs(scale - point)))
    if abs(scale[index] - point) > tolerance:
        raise ReducerError(f"{label}: no point within {tolerance / 1e6:g} MHz of {point / 1e9:g} GHz")
    return values[index]
