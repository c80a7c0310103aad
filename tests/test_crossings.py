import importlib.util
import json
import pathlib
import tomllib

import pytest

from rst_tables import table_rows

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CONFIG = """\
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["legwin_core"]
schematic = "spice/{cell}.spice"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 85
params = {corner_number = 3}

[[corner]]
name = "slow_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
params = {corner_number = 1}

[[spec]]
name = "s21_high"
figure = "sparam.s21_5g25_db"
min = 10
unit = "dB"

[[spec]]
name = "k_factor"
figure = "sparam.k_min"
min = 1

[[spec]]
name = "nf_low"
figure = "noise.nf_2g44_db"
max = 5
unit = "dB"
"""

REPORT = {
    "verdict": "FAIL",
    "checks": {"spec": {"status": "fail", "items": [
        {"name": "s21_high", "status": "fail", "text": "9.5 dB (at least 10) at slow_cold_bcs"},
        {"name": "nf_low", "status": "fail", "text": "no figure at slow_cold_bcs"},
    ]}},
}

# s21_high met at one crossing and missed at the other, k_min not printed at slow_cold_bcs,
# and the noise run there failed
VALUES = """\
row,where,value,unit,netlist
s21_high,fast_hot_low,15.92,dB,schematic
s21_high,slow_cold_bcs,9.5,dB,schematic
k_factor,fast_hot_low,2.504,,schematic
nf_low,fast_hot_low,3.1,dB,schematic
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    for bench, corner, code in [("sparam", "fast_hot_low", 5), ("sparam", "slow_cold_bcs", 4), ("noise", "fast_hot_low", 5)]:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1491\ntrim_code = {code}\n")
    (tmp_path / "report.json").write_text(json.dumps(REPORT))
    (tmp_path / "crossings.toml").write_text(CONFIG)
    return tmp_path


def test_met_missed_and_failed(run):
    doc = run / "crossings.rst"
    missed = crossings.write_doc(run, run / "crossings.toml", run / "absent.json", doc)
    text = doc.read_text()
    sparam = table_rows(text, "S-parameters (sparam)")
    assert sparam[0] == ["crossing", "s21_high (at least 10 dB)", "k_factor (at least 1)", "trim code", "source"]
    assert sparam[1] == ["fast_hot_low", "15.92 met", "2.504 met", "5", "schematic"]
    assert sparam[2] == ["slow_cold_bcs", "9.5 missed", "no figure", "4", "schematic"]
    noise = table_rows(text, "Noise figure (noise)")
    assert noise[1] == ["fast_hot_low", "3.1 met", "5", "schematic"]
    assert noise[2] == ["slow_cold_bcs", "run failed", "not printed", "schematic"]
    assert ("sparam", "slow_cold_bcs", "s21_high", "9.5", "at least 10 dB") in missed
    assert ("noise", "slow_cold_bcs", "nf_low", "run failed", "at most 5 dB") in missed
    assert ("sparam", "slow_cold_bcs", "k_factor", "no figure", "at least 1") in missed
    assert "Of the 2 rows, 0 were met at every corner" in text
    assert "The block benches have not been run." in text


def test_missing_report(run):
    (run / "report.json").unlink()
    with pytest.raises(crossings.CrossingsError, match="no report"):
        crossings.write_doc(run, run / "crossings.toml", run / "absent.json", run / "crossings.rst")
    assert not (run / "crossings.rst").exists()


@pytest.mark.parametrize("text, message", [
    ("{\"verdict\": ", "is not JSON"),
    ("[1, 2]", "has no spec check"),
    ("{\"checks\": {\"spec\": {}}}", "the spec check has no items"),
])
def test_garbled_report(run, text, message):
    (run / "report.json").write_text(text)
    with pytest.raises(crossings.CrossingsError, match=message):
        crossings.write_doc(run, run / "crossings.toml", run / "absent.json", run / "crossings.rst")


def test_garbled_values(run):
    (run / "spec" / "values.csv").write_text("row,where,value\ns21_high,fast_hot_low,x\n")
    with pytest.raises(crossings.CrossingsError, match="line 2"):
        crossings.write_doc(run, run / "crossings.toml", run / "absent.json", run / "crossings.rst")


def test_section_replaced_in_place(tmp_path):
    doc = tmp_path / "crossings.rst"
    doc.write_text("head\n\n.. a start\nold a\n.. a end\n\n.. b start\nold b\n.. b end\n")
    crossings.replace_section(doc, ".. a start", ".. a end", ".. a start\nnew a\n.. a end\n")
    assert doc.read_text() == "head\n\n.. a start\nnew a\n.. a end\n.. b start\nold b\n.. b end\n"


def test_missing_section_appended(tmp_path):
    doc = tmp_path / "crossings.rst"
    doc.write_text("head\n\n.. b end\n.. b start\n")
    crossings.replace_section(doc, ".. b start", ".. b end", ".. b start\nnew b\n.. b end\n")
    assert doc.read_text() == "head\n\n.. b end\n.. b start\n\n.. b start\nnew b\n.. b end\n"


LOW_GAIN_ROWS = """
[[spec]]
name = "gain_step_high"
figure = "low_gain.gain_step_5g25_db"
min = 10
unit = "dB"

[[spec]]
name = "mode_change_low"
figure = "mode_change.to_low_ns"
min = 0
max = 1000
unit = "ns"

[[spec]]
name = "mode_change_high"
figure = "mode_change.to_high_ns"
min = 0
max = 1000
unit = "ns"
"""

# the mode change into high gain misses at slow_cold_bcs and its into-low figure is not printed there
LOW_GAIN_VALUES = """\
gain_step_high,fast_hot_low,12.31,dB,configured
gain_step_high,slow_cold_bcs,9.2,dB,configured
mode_change_low,fast_hot_low,41.32,ns,configured
mode_change_high,fast_hot_low,171,ns,configured
mode_change_high,slow_cold_bcs,1200,ns,configured
"""


def test_low_gain_tables(run):
    (run / "crossings.toml").write_text(CONFIG + LOW_GAIN_ROWS)
    (run / "spec" / "values.csv").write_text(VALUES + LOW_GAIN_VALUES)
    for corner, code in [("fast_hot_low", 5), ("slow_cold_bcs", 4)]:
        folder = run / "spec" / "mode_change" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"trim_code = {code}\n")
    doc = run / "crossings.rst"
    missed = crossings.write_doc(run, run / "crossings.toml", run / "absent.json", doc)
    text = doc.read_text()
    step = table_rows(text, "Low-gain S-parameters and gain step (low_gain)")
    assert step[0] == ["crossing", "gain_step_high (at least 10 dB)", "trim code", "source"]
    assert step[1] == ["fast_hot_low", "12.31 met", "not printed", "schematic"]
    assert step[2] == ["slow_cold_bcs", "9.2 missed", "not printed", "schematic"]
    mode = table_rows(text, "Gain mode change (mode_change)")
    assert mode[0] == ["crossing", "mode_change_low (at least 0 ns, at most 1000 ns)",
                       "mode_change_high (at least 0 ns, at most 1000 ns)", "trim code", "source"]
    assert mode[1] == ["fast_hot_low", "41.32 met", "171 met", "5", "schematic"]
    assert mode[2] == ["slow_cold_bcs", "no figure", "1200 missed", "4", "schematic"]
    assert ("mode_change", "slow_cold_bcs", "mode_change_high", "1200", "at least 0 ns, at most 1000 ns") in missed
    assert ("mode_change", "slow_cold_bcs", "mode_change_low", "no figure", "at least 0 ns, at most 1000 ns") in missed
    assert ("low_gain", "slow_cold_bcs", "gain_step_high", "9.2", "at least 10 dB") in missed
    assert "Low-gain noise figure" not in text


def test_low_gain_rows_at_every_crossing():
    generated = tomllib.loads(crossings.generated_config())
    config = tomllib.loads((crossings.ROOT / "signoff" / "legwin.toml").read_text())
    wanted = {"low_gain", "low_gain_noise", "low_gain_compression_2g44", "low_gain_compression_5g25", "mode_change"}
    assert wanted <= {bench["name"] for bench in generated["bench"]}
    rows = {row["name"]: row for row in generated["spec"]}
    expected = [row for row in config["spec"] if row["figure"].split(".")[0] in wanted]
    assert {row["name"] for row in expected} >= {"gain_step_low", "low_gain_k_factor", "low_gain_nf_high",
                                                 "low_gain_compression_low", "mode_change_low", "mode_change_high"}
    for row in expected:
        assert rows[row["name"]] == row
        assert "corners" not in rows[row["name"]]
    assert [corner["name"] for corner in generated["corner"]] == crossings.CROSSINGS + [crossings.MISMATCH_CORNER]


def test_other_sections_kept(run):
    doc = run / "crossings.rst"
    rest = (".. linearity start\nlinearity\n.. linearity end\nA note between the sections.\n\n"
            ".. enable start\nenable\n.. enable end\n.. mode_gain start\nmode gain\n.. mode_gain end\n"
            ".. assembly start\nassembly\n.. assembly end\n")
    doc.write_text("Crossings\n=========\n\nan older run\n\n" + rest)
    crossings.write_doc(run, run / "crossings.toml", run / "absent.json", doc)
    text = doc.read_text()
    assert "an older run" not in text
    assert text.endswith("\n" + rest)
    assert text.count(".. linearity start") == 1
