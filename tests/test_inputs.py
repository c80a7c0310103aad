import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from reducers.cli import figure

ROOT = pathlib.Path(__file__).resolve().parent.parent


def sparam_files(wrdata):
    frequency = 1e7 * np.arange(10, 1501)
    columns = {"s_1_1": 1 / 3 + 0j, "s_2_1": 2 / 3 + 0j, "s_1_2": 2 / 3 + 0j, "s_2_2": 1 / 3 + 0j}
    return [wrdata("sparam.dat", "frequency", frequency, columns)]


def noise_files(wrdata):
    return [wrdata("noise.dat", "frequency", 1e7 * np.arange(240, 536), {"inoise_spectrum": 1e-9})]


def function_files(wrdata):
    time = 10e-12 * np.arange(16001)
    source = np.sin(2 * np.pi * 2.44e9 * time) + np.sin(2 * np.pi * 5.25e9 * time)
    return [wrdata("function.dat", "time", time, {"v_out": 2 * source, "v_source": source})]


def startup_files(wrdata):
    time = 1e-9 * np.arange(401)
    nodes = {"in1": 0.55, "out1": 0.6, "in2": 0.58, "out2": 0.62, "vbp": 0.45}
    columns = {"vdd_pin": 1.2 * np.minimum(time / 100e-9, 1), "supply_current": 10e-3}
    columns.update({name: value * np.minimum(time / 100e-9, 1) for name, value in nodes.items()})
    startup = wrdata("startup.dat", "time", time, columns)
    op = startup.with_name("op.dat")
    op.write_text("".join(f"{name} {value}\n" for name, value in dict(nodes, supply_current=10e-3).items()))
    return [startup, op]


BUILDERS = {"sparam": sparam_files, "noise": noise_files, "function": function_files, "startup": startup_files}
OPTIONS = {"startup": ["--vdd", "1.2"]}


def corrupt(path, how):
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
        return "no such file"
    if how == "empty":
        path.write_text("")
        return "empty file"
    if how == "header only":
        path.write_text(lines[0] + "\n")
        return "header only"
    fields = lines[2].split()
    if how == "text field":
        fields[1] = "1.2e-0x3"
        message = "line 3: '1.2e-0x3' is not a number"
    else:
        fields = fields[:-1]
        message = f"line 3: {len(fields)} fields"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return message


def check_failure(result, module, path, message):
    assert result.code == 2
    assert result.out == ""
    assert len(result.err.strip().splitlines()) == 1
    assert result.err.startswith(f"reducers.{module}: {path}: ")
    assert message in result.err


@pytest.mark.parametrize("module", BUILDERS)
def test_good_file_passes(wrdata, reduce, module):
    result = reduce(module, *BUILDERS[module](wrdata), *OPTIONS.get(module, []))
    assert result.code == 0 and result.err == "" and result.figures


@pytest.mark.parametrize("how", ["missing", "text field", "short row", "empty", "header only"])
@pytest.mark.parametrize("module", BUILDERS)
def test_garbled_file_fails(wrdata, reduce, module, how):
    files = BUILDERS[module](wrdata)
    message = corrupt(files[0], how)
    check_failure(reduce(module, *files, *OPTIONS.get(module, [])), module, files[0], message)


@pytest.mark.parametrize("how", ["missing", "empty"])
def test_operating_point_file_fails(wrdata, reduce, how):
    files = startup_files(wrdata)
    message = corrupt(files[1], how)
    check_failure(reduce("startup", *files, "--vdd", "1.2"), "startup", files[1], message)


@pytest.mark.parametrize("module", BUILDERS)
def test_missing_column(wrdata, reduce, module):
    files = BUILDERS[module](wrdata)
    lines = files[0].read_text().splitlines()
    header = lines[0].split()
    lines[0] = " ".join("renamed" if name == header[-1] else name for name in header)
    files[0].write_text("\n".join(lines) + "\n")
    result = reduce(module, *files, *OPTIONS.get(module, []))
    assert result.code == 2 and result.out == "" and "no column" in result.err


def test_wrong_file_count(wrdata, reduce):
    files = startup_files(wrdata)
    result = reduce("startup", files[0], "--vdd", "1.2")
    assert result.code == 2 and "expected 2 input file(s) (startup.dat op.dat), got 1" in result.err


def test_figure_format():
    assert figure("x.dat", "gain_db", -1e-9) == "gain_db = 0.0000"
    assert figure("x.dat", "gain_db", -3.52182) == "gain_db = -3.5218"


# command line

def command(module, *arguments, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, "-m", f"reducers.{module}", *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True, check=False)


def test_command_reads_signoff_dir(wrdata, tmp_path):
    startup_files(wrdata)
    process = command("startup", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    assert process.returncode == 0, process.stderr
    lines = process.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["settle_ns", "power_mw", "state_error_mv", "supply_error_pct"]
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d{4}", line) for line in lines)
    assert "power_mw = 12.0000" in lines


def test_command_without_input():
    process = command("sparam")
    assert process.returncode == 2 and process.stdout == ""
    assert process.stderr == "reducers.sparam: no input file given and SIGNOFF_DIR is not set\n"


def test_command_garbled(wrdata):
    path = noise_files(wrdata)[0]
    corrupt(path, "text field")
    process = command("noise", path)
    assert process.returncode == 2 and process.stdout == ""
    assert process.stderr == f"reducers.noise: {path}: line 3: '1.2e-0x3' is not a number\n"
