import importlib.util
import json
import pathlib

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
