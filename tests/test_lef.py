import importlib.util
import pathlib
import re

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "lef.py"
spec = importlib.util.spec_from_file_location("lef", SCRIPT)
lef = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef)

METAL1, METAL1_TEXT, METAL2, METAL2_TEXT = (8, 0), (8, 25), (10, 0), (10, 25)
# every port but rfin on its own Metal1 square along the top, 5 um apart
OTHERS = [name for name in lef.PORTS if name != "rfin"]


def write_gds(path, shapes, labels, origin=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("legwin_core")
    dx, dy = origin
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy))
    for layer, name, (x, y) in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(name, x + dx, y + dy))
    layout.write(str(path))
    return path


def core(extra_shapes=(), extra_labels=(), drop=None):
    shapes = [(METAL2, (10, 10, 20, 12)), (METAL2, (18, 12, 20, 30)),  # rfin: an L of two boxes
              (METAL2, (40, 10, 50, 12)), (METAL2, (50.5, 10, 60, 12)),  # unlabelled, 0.5 um apart
              (METAL2, (20.1, 20, 30, 22))]  # unlabelled, 0.1 um right of rfin's riser
    labels = [(METAL2_TEXT, "rfin", (15, 11))]
    for number, name in enumerate(OTHERS):
        x = 5 + 5 * number
        shapes.append((METAL1, (x, 45, x + 2, 47)))
        labels.append((METAL1_TEXT, name, (x + 1, 46)))
    shapes += list(extra_shapes)
    labels = [label for label in labels + list(extra_labels) if label[1] != drop]
    # the outline: a Metal1 frame corner at each end of the cell
    shapes += [(METAL1, (0, 0, 1, 1)), (METAL1, (99, 49, 100, 50))]
    return shapes, labels


@pytest.fixture
def run(tmp_path, capsys):
    def call(shapes, labels, **options):
        gds = write_gds(tmp_path / "core.gds", shapes, labels, **options)
        out = tmp_path / "lef" / "core.lef"
        code = lef.main(["lef.py", str(gds), "legwin_core", str(out)])
        text = out.read_text() if out.is_file() else ""
        return code, text, capsys.readouterr().err
    return call


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def rects(block, metal):
    found, current = [], None
    for line in block.splitlines():
        line = line.strip()
        if line.startswith("LAYER "):
            current = line.split()[1]
        elif line.startswith("RECT ") and current == metal:
            found.append(tuple(float(value) for value in line.split()[1:5]))
    return found


def test_known_answer(run):
    code, text, err = run(*core())
    assert code == 0, err
    assert "  CLASS BLOCK ;" in text
    assert "  SIZE 100.000 BY 50.000 ;" in text
    pin = section(text, "  PIN rfin", "  END rfin")
    assert "DIRECTION INPUT ;" in pin and "USE SIGNAL ;" in pin
    assert sorted(rects(pin, "Metal2")) == [(10, 10, 20, 12), (18, 12, 20, 30)]
    assert "DIRECTION OUTPUT ;" in section(text, "  PIN rfout", "  END rfout")
    assert "USE GROUND ;" in section(text, "  PIN vss", "  END vss")
    assert "USE POWER ;" in section(text, "  PIN vdd", "  END vdd")
    obs = rects(section(text, "  OBS", "END legwin_core"), "Metal2")
    # the two boxes 0.5 um apart are closed into one obstruction
    assert (40, 10, 60, 12) in obs
    # the box beside the pin is cut back to 0.15 um from it, and nothing of the pin is covered
    assert (20.15, 20, 30, 22) in obs
    for x1, y1, x2, y2 in obs:
        assert x2 <= 10 - 0.15 or x1 >= 20 + 0.15 - 1e-9 or y2 <= 10 or y1 >= 30


def test_every_port_is_a_pin_once(run):
    code, text, err = run(*core())
    assert code == 0, err
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == list(lef.PORTS)


@pytest.mark.parametrize("shift", [(0, 2), (3, 0)])
def test_cell_away_from_origin_fails(run, shift):
    code, text, err = run(*core(), origin=shift)
    assert code == 2 and "not at the origin" in err and text == ""


def test_label_on_no_metal_fails(run):
    shapes, labels = core(drop="rfin")
    code, text, err = run(shapes, labels + [(METAL2_TEXT, "rfin", (70, 30))])
    assert code == 2 and "rfin" in err and "lies on no Metal2" in err


def test_missing_port_fails(run):
    code, text, err = run(*core(drop="en"))
    assert code == 2 and "no label for en" in err


def test_unknown_label_fails(run):
    code, text, err = run(*core(extra_shapes=[(METAL2, (70, 30, 72, 32))],
                                extra_labels=[(METAL2_TEXT, "spare", (71, 31))]))
    assert code == 2 and "spare" in err


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "core.gds"
    gds.write_bytes(b"not a stream file")
    assert lef.main(["lef.py", str(gds), "legwin_core", str(tmp_path / "core.lef")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    assert lef.main(["lef.py", str(tmp_path / "none.gds"), "legwin_core", str(tmp_path / "core.lef")]) == 2
