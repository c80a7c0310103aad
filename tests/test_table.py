import pathlib

import numpy as np
import pytest

from reducers.table import ReducerError, pick, read_table

CASES = pathlib.Path(__file__).parent / "cases"


# first rows written by ngspice 45 from tests/cases/ngspice_layout.sp (make cases)

def test_ngspice_sparam_layout():
    table = read_table(CASES / "ngspice_sparam.dat", "frequency")
    assert list(table.columns) == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert table.scale == pytest.approx([1.0e8, 1.1e8, 1.2e8])
    assert table.complex("s_1_1") == pytest.approx(np.full(3, 1 / 3 + 0j), abs=1e-8)
    assert table.complex("s_2_1") == pytest.approx(np.full(3, 2 / 3 + 0j), abs=1e-8)


def test_ngspice_real_columns():
    table = read_table(CASES / "ngspice_function.dat", "time")
    assert list(table.columns) == ["time", "v_out", "v_source"]
    assert table.real("v_out")[1] == pytest.approx(1.53309721e-08)
    assert table.real("v_source")[1] == pytest.approx(3.06619443e-08)
    noise = read_table(CASES / "ngspice_noise.dat", "frequency")
    assert noise.real("inoise_spectrum") == pytest.approx([1.28748072e-09] * 2)


def test_complex_parts_in_order(wrdata):
    path = wrdata("t.dat", "frequency", [1e9, 2e9], {"a": np.array([1 + 2j, -3 - 4j]), "b": np.array([5.0, 6.0])})
    table = read_table(path, "frequency")
    assert table.complex("a") == pytest.approx([1 + 2j, -3 - 4j])
    assert table.real("b") == pytest.approx([5.0, 6.0])
    with pytest.raises(ReducerError, match="is complex"):
        table.real("a")
    with pytest.raises(ReducerError, match="is real"):
        table.complex("b")
    with pytest.raises(ReducerError, match="no column c"):
        table["c"]


# pick tolerance

def test_pick_within_one_megahertz():
    scale = np.array([2.430e9, 2.4405e9, 2.450e9])
    assert pick(scale, np.array([1.0, 2.0, 3.0]), 2.44e9, "x") == 2.0
    with pytest.raises(ReducerError, match="no point within 1 MHz of 2.44 GHz"):
        pick(np.array([2.430e9, 2.4389e9, 2.450e9]), np.zeros(3), 2.44e9, "x")


# garbled tables

@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (" frequency a\n", "header only"),
    (" time a\n 1 2\n", "first column is 'time', expected frequency"),
    (" 1e9 2\n 2e9 3\n", "first column is '1e9', expected frequency"),
    (" frequency a a a\n 1 2 3 4\n", "column a appears more than once"),
    (" frequency a b a\n 1 2 3 4\n", "column a appears more than once"),
    (" frequency a\n 1 2\n 2 x3\n", "line 3: 'x3' is not a number"),
    (" frequency a\n 1 2\n 2 nan\n", "line 3: nan is not finite"),
    (" frequency a\n 1 2\n 2\n", "line 3: 1 fields, expected 2"),
    (" frequency a\n 1 2\n 2 3 4\n", "line 3: 3 fields, expected 2"),
    (" frequency a\n 1 2\n 3 3\n 3 4\n", "line 4: frequency does not increase"),
    (" frequency a\n 2 2\n 1 3\n", "line 3: frequency does not increase"),
])
def test_garbled(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ReducerError, match=message):
        read_table(path, "frequency")


def test_missing_and_binary(tmp_path):
    with pytest.raises(ReducerError, match="no such file"):
        read_table(tmp_path / "absent.dat", "frequency")
    (tmp_path / "binary.dat").write_bytes(b"\x00\xff\xfe")
    with pytest.raises(ReducerError, match="not a text file"):
        read_table(tmp_path / "binary.dat", "frequency")
