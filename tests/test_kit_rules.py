import importlib.util
import math
import pathlib
import re

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "kit_rules.py"
spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)

ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def write_gds(path, boxes, tie=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("legwin_core")
    # a ptap with its Metal1 at the origin, far from the metal cases
    if tie:
        boxes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (METAL1, (0, 0, 1, 1))] + boxes
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.fixture
def judge(tmp_path, capsys):
    def run(boxes, **options):
        path = write_gds(tmp_path / "core.gds", boxes, **options)
        code = kit_rules.main([str(path)])
        out, err = capsys.readouterr()
        return code, out.splitlines(), err
    return run


def violations(lines, rule):
    return [line for line in lines if line.startswith(f"{rule}: ")]


def worst(lines, rule):
    found = [line for line in lines if line.startswith(f"worst {rule}: ")]
    assert len(found) == 1, lines
    return float(re.search(r": ([0-9.]+) um", found[0]).group(1))


# LU.b, the tie's right edge at x = 1 um

def nplus(x1, y1, x2, y2):
    return (ACTIV, (x1, y1, x2, y2))


@pytest.mark.parametrize("reach, clean", [(19.9, True), (20.1, False)])
def test_latchup_far_end(judge, reach, clean):
    # the near end is 14 um from the tie, which the kit's own LU.b accepts
    code, lines, _ = judge([nplus(15, 0, 1 + reach, 1)])
    if clean:
        assert code == 0 and lines[-1] == "kit rules: clean"
    else:
        assert code == 1 and lines[-1] == "kit rules: 1 violations"
        assert len(violations(lines, "LU.b")) == 1
        assert worst(lines, "LU.b") == pytest.approx(reach, abs=0.01)


@pytest.mark.parametrize("reach, clean", [(19.9, True), (20.1, False)])
def test_latchup_diagonal(judge, reach, clean):
    corner = 1 + reach / math.sqrt(2)
    code, lines, _ = judge([nplus(corner - 0.5, corner - 0.5, corner, corner)])
    assert code == (0 if clean else 1), lines
    if not clean:
        assert worst(lines, "LU.b") == pytest.approx(reach, abs=0.01)


def test_latchup_nwell(judge):
    # N+ in NWell is an ntap, and pSD Activ in NWell is no substrate tie
    code, lines, _ = judge([nplus(30, 0, 31, 1), (NWELL, (29, -1, 32, 2)),
                            nplus(60, 0, 61, 1), (ACTIV, (62, 0, 63, 1)), (PSD, (62, 0, 63, 1)),
                            (NWELL, (61.5, -1, 64, 2))])
    assert code == 1
    assert len(violations(lines, "LU.b")) == 1
    assert worst(lines, "LU.b") == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("right, left", [(23, 25), (25, 23)])
def test_latchup_worst_either_way(judge, right, left):
    code, lines, _ = judge([nplus(10, 0, 1 + right, 1), nplus(-left, 0, -10, 1)])
    assert code == 1 and lines[-1] == "kit rules: 2 violations"
    assert len(violations(lines, "LU.b")) == 2
    assert worst(lines, "LU.b") == pytest.approx(25, abs=0.01)


def test_latchup_no_tie(judge):
    code, lines, _ = judge([nplus(0, 0, 1, 1), (METAL1, (0, 0, 1, 1))], tie=False)
    assert code == 1
    assert "has no substrate tie" in violations(lines, "LU.b")[0]


# wide-line spacing, two lines side by side at x from 10 um

def pair(layer, width, space, length, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, (10, 10, 10 + length, 10 + width)),
            (layer, (10, 10 + width + space, 10 + length, 10 + width + space + other_width))]


CASES = [("M1.e", "Metal1", 0.5, 0.22, 5)] + \
        [(f"M{n}.e", f"Metal{n}", 0.5, 0.24, 5) for n in range(2, 6)] + \
        [(f"M{n}.f", f"Metal{n}", 10.5, 0.6, 12) for n in range(1, 6)] + \
        [("TM2.bR", "TopMetal2", 5.5, 5.0, 60)]


@pytest.mark.parametrize("rule, layer, width, space, length", CASES)
@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_spacing_either_side(judge, rule, layer, width, space, length, offset):
    code, lines, _ = judge(pair(METALS[layer], width, space + offset, length))
    if offset > 0:
        assert code == 0 and lines[-1] == "kit rules: clean", lines
    else:
        assert code == 1 and lines[-1] == "kit rules: 1 violations", lines
        assert len(violations(lines, rule)) == 1
        assert worst(lines, rule) == pytest.approx(space + offset, abs=0.001)


def test_narrow_beside_wide(judge):
    code, lines, _ = judge(pair(METALS["Metal2"], 0.5, 0.23, 5, other_width=0.2))
    assert code == 1 and len(violations(lines, "M2.e")) == 1
    code, lines, _ = judge(pair(METALS["Metal2"], 0.39, 0.23, 5, other_width=0.2))
    assert code == 0, lines


@pytest.mark.parametrize("length, clean", [(0.95, True), (1.05, False)])
def test_parallel_run(judge, length, clean):
    code, lines, _ = judge(pair(METALS["Metal3"], 0.5, 0.23, length))
    assert code == (0 if clean else 1), lines


@pytest.mark.parametrize("first, second", [(0.22, 0.2), (0.2, 0.22)])
def test_spacing_worst_either_way(judge, first, second):
    metal2 = METALS["Metal2"]
    boxes = pair(metal2, 0.5, first, 5) + [(metal2, (30, 10, 35, 10.5)), (metal2, (30, 10.5 + second, 35, 11 + second))]
    code, lines, _ = judge(boxes)
    assert code == 1 and lines[-1] == "kit rules: 2 violations"
    assert worst(lines, "M2.e") == pytest.approx(0.2, abs=0.001)


# inputs that cannot be judged

def test_missing_file(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no GDS" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    assert kit_rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_empty_top_and_missing_layer(tmp_path, capsys):
    assert kit_rules.main([str(write_gds(tmp_path / "empty.gds", [], tie=False))]) == 2
    assert "is empty" in capsys.readouterr().err
    assert kit_rules.main([str(write_gds(tmp_path / "bare.gds", [(ACTIV, (0, 0, 1, 1))], tie=False))]) == 2
    assert "Metal1 (8/0) is absent" in capsys.readouterr().err
