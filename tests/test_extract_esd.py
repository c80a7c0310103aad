import importlib.util
import pathlib
import subprocess

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "extract_esd.py"
spec = importlib.util.spec_from_file_location("extract_esd", SCRIPT)
extract_esd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract_esd)

ACTIV, CONT, METAL1, VIA1, METAL2, NWELL, RECOG = (1, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0), (99, 30)

SCHEMATIC = """* core
.include stage1.spice
.subckt legwin_core rfin rfout vdd vss
x1 rfin rfout vdd vss stage1
xesdin_vss vdd rfin vss diodevss_2kv
xesdin_vdd vdd rfin vss diodevdd_2kv
.ends legwin_core
"""


def write_gds(path, copies=2, marker=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("legwin_core")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 50, 2))
    diode = layout.create_cell("esd")
    for layer in (ACTIV, CONT, METAL1, VIA1, METAL2, NWELL) + ((RECOG,) if marker else ()):
        diode.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 5, 5))
    for number in range(copies):
        top.insert(db.DCellInstArray(diode.cell_index(), db.DTrans(10.0 * number, 10.0)))
    layout.write(str(path))
    return path


def layers_of(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes() if not cell.shapes(index).is_empty()}


def test_diode_cells_keep_only_metal(tmp_path):
    source = write_gds(tmp_path / "core.gds", copies=2)
    cut = extract_esd.strip_diodes(source, tmp_path / "out" / "core.gds", "legwin_core")
    assert cut == 2
    assert layers_of(tmp_path / "out" / "core.gds", "esd") == {METAL1, VIA1, METAL2}
    assert layers_of(tmp_path / "out" / "core.gds", "legwin_core") == {METAL1}


def test_no_diode_cell_fails(tmp_path):
    source = write_gds(tmp_path / "core.gds", marker=False)
    with pytest.raises(extract_esd.ExtractError, match="no ESD"):
        extract_esd.strip_diodes(source, tmp_path / "out.gds", "legwin_core")


def test_wrong_cell_fails(tmp_path):
    source = write_gds(tmp_path / "core.gds")
    with pytest.raises(extract_esd.ExtractError, match="no cell other"):
        extract_esd.strip_diodes(source, tmp_path / "out.gds", "other")


def test_schematic_split(tmp_path):
    bare, diodes = extract_esd.split_schematic(SCHEMATIC, tmp_path / "spice")
    assert diodes == ["xesdin_vss vdd rfin vss diodevss_2kv", "xesdin_vdd vdd rfin vss diodevdd_2kv"]
    assert "diode" not in bare and "x1 rfin rfout vdd vss stage1" in bare
    include = [line for line in bare.splitlines() if line.startswith(".include")][0]
    assert (extract_esd.WORK / include.split()[1]).resolve() == (tmp_path / "spice" / "stage1.spice").resolve()


def test_schematic_without_diodes_fails(tmp_path):
    with pytest.raises(extract_esd.ExtractError, match="no ESD diode"):
        extract_esd.split_schematic(SCHEMATIC.replace("diodev", "cap"), tmp_path)


def test_diodes_go_back_inside_the_cell():
    netlist = (".subckt other a b\nR1 a b 1\n.ends\n"
               ".subckt legwin_core rfin rfout vdd vss\nC1 rfin vss 1e-15\n.ends legwin_core\n")
    lines = extract_esd.put_back(netlist, "legwin_core", ["xd vdd rfin vss diodevss_2kv"]).splitlines()
    assert lines.index("xd vdd rfin vss diodevss_2kv") == lines.index(".ends legwin_core") - 1
    assert lines.index(".ends") < lines.index(".subckt legwin_core rfin rfout vdd vss")


def test_netlist_without_the_cell_fails():
    with pytest.raises(extract_esd.ExtractError, match="no subcircuit legwin_core"):
        extract_esd.put_back(".subckt other a\n.ends\n", "legwin_core", ["xd vdd rfin vss diodevss_2kv"])


def test_failed_extraction_fails(tmp_path, monkeypatch, capsys):
    gds = write_gds(tmp_path / "core.gds")
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    monkeypatch.setattr(extract_esd, "WORK", tmp_path / "work")
    monkeypatch.setattr(extract_esd, "ROOT", tmp_path)
    monkeypatch.setattr(extract_esd.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, "", "FAIL legwin_core\n"))
    target = tmp_path / "pex" / "core.spice"
    assert extract_esd.main(["extract_esd.py", str(gds), str(schematic), "legwin_core", str(target)]) == 2
    assert "signoff extract failed" in capsys.readouterr().err
    assert not target.exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "core.gds"
    gds.write_bytes(b"not a stream file")
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    assert extract_esd.main(["extract_esd.py", str(gds), str(schematic), "legwin_core",
                             str(tmp_path / "core.pex.spice")]) == 2
    assert "extract_esd:" in capsys.readouterr().err
