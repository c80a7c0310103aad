import importlib.util
import math
import pathlib

import numpy as np
import pytest

from reducers.table import ReducerError

from rst_tables import table_rows

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "linearity.py"
spec = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

FREQUENCY = 2.44e9
SAMPLES = 16
PERIODS = 4
LEVELS = [-12.0, -10.0, -8.0]
OUTPUT_PEAK_V = [0.1, 0.2, 0.3]
# rows of largest conduction current per diode, in the order of linearity.DIODES, then forward voltages
CURRENTS = [[1e-9, 2e-9, 3e-9, 4e-9], [5e-8, 1e-9, 7e-7, 2e-9], [6e-6, 1e-9, 9e-5, 3e-9]]
VOLTS = [[0.1, -0.5, 0.2, -0.4], [0.2, -0.4, 0.3, -0.3], [0.3, -0.3, 0.55, -0.2]]


def write_run(folder, wrdata, levels=LEVELS, diode_levels=None):
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / (FREQUENCY * SAMPLES)
    count = SAMPLES * PERIODS
    time = step * np.arange(count * len(levels))
    peak = np.repeat(OUTPUT_PEAK_V[:len(levels)], count)
    out = peak * np.cos(2 * np.pi * FREQUENCY * time)
    wrdata("singletone.dat", "time", time, {"v_out": out, "v_source": 2 * out}).rename(folder / "singletone.dat")
    starts = step * count * np.arange(len(levels))
    wrdata("steps.dat", "start", starts, {"stop": starts + step * count, "tone_dbm": np.asarray(levels),
                                          "frequency": np.full(len(levels), FREQUENCY)}).rename(folder / "steps.dat")
    names = [f"{name}_a" for name in linearity.DIODES] + [f"{name}_v" for name in linearity.DIODES]
    lines = ["tone_dbm " + " ".join(names)]
    for level, currents, volts in zip(diode_levels or levels, CURRENTS, VOLTS):
        lines.append(" ".join(f"{value:g}" for value in [level, *currents, *volts]))
    (folder / "diodes.dat").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "REPORT", tmp_path / "report")
    return linearity.run_folder("singletone_2g44", linearity.HOT)


def test_diode_figures_per_step(run, wrdata):
    write_run(run, wrdata)
    steps = linearity.diodes_of("2g44")
    assert [step["tone_dbm"] for step in steps] == LEVELS
    assert steps[1]["output_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert steps[2]["current_a"] == dict(zip(linearity.DIODES, CURRENTS[2]))
    assert steps[2]["forward_v"]["out_vss"] == 0.55


def test_levels_that_differ_fail(run, wrdata):
    write_run(run, wrdata, diode_levels=[-12.0, -10.0, -6.0])
    with pytest.raises(linearity.LinearityError, match="other levels"):
        linearity.diodes_of("2g44")


def test_missing_diode_file_fails(run, wrdata):
    write_run(run, wrdata)
    (run / "diodes.dat").unlink()
    with pytest.raises(ReducerError, match="no such file"):
        linearity.diodes_of("2g44")


def test_garbled_diode_file_fails(run, wrdata):
    write_run(run, wrdata)
    (run / "diodes.dat").write_text("tone_dbm in_vss_a\n-12 x\n")
    with pytest.raises(ReducerError):
        linearity.diodes_of("2g44")


def record_with(steps, p1db):
    return {"diodes": {"2g44": steps, "5g25": "diodes.dat: no such file"},
            "values": {f"singletone_2g44.p1db_2g44_dbm at {linearity.HOT}": p1db,
                       f"singletone_2g44.trim_code at {linearity.HOT}": 6.0}}


@pytest.mark.parametrize("p1db, shown", [(-9.5, "-8"), (-10.0, "-10"), (-11.9, "-10")])
def test_step_past_the_compression_point(run, wrdata, p1db, shown):
    write_run(run, wrdata)
    text = linearity.diode_table(record_with(linearity.diodes_of("2g44"), p1db), "a run")
    rows = table_rows(text)
    assert rows[1][:2] == ["2.44 GHz", shown]
    index = LEVELS.index(float(shown))
    assert rows[1][3:7] == [f"{1e6 * current:.3g}" for current in CURRENTS[index]]
    assert "trim code 6" in text
    assert "could not be read: diodes.dat: no such file" in text


def test_largest_current_names_its_diode(run, wrdata):
    write_run(run, wrdata)
    text = " ".join(linearity.diode_table(record_with(linearity.diodes_of("2g44"), -9.5), "a run").split())
    assert "largest conduction current is 90 uA, in the rfout to vss diode at 2.44 GHz and -8 dBm" in text


def test_no_step_past_the_compression_point(run, wrdata):
    write_run(run, wrdata)
    text = linearity.diode_table(record_with(linearity.diodes_of("2g44"), -4.0), "a run")
    assert "no step reaches the input P1dB" in text
