import importlib
import pathlib
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def write_wrdata(path, scale_name, scale, columns):
    scale = np.asarray(scale, dtype=float)
    names, fields = [scale_name], [scale]
    for name, values in columns.items():
        values = np.broadcast_to(values, scale.shape)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))

    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in np.column_stack(fields)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def wrdata(tmp_path):
    def write(name, scale_name, scale, columns):
        return write_wrdata(tmp_path / name, scale_name, scale, columns)
    return write


@pytest.fixture
def reduce(capsys):
    def call(module, *argv):
        code = importlib.import_module(f"reducers.{module}").main([str(argument) for argument in argv])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return types.SimpleNamespace(code=code, figures=figures, out=out, err=err)
    return call
