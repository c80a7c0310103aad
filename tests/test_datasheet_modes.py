import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from datasheet_tables import DatasheetError, MODE_ROWS, bench_figures, modes_table  # noqa: E402

FIGURES = {
    "sparam": {"s21_2g44_db": 18.1, "s21_5g25_db": 17.12, "s11_low_max_db": -16.36, "s11_high_max_db": -20.4,
               "k_min": 2.5627, "delta_max": 0.845},
    "low_gain": {"gain_step_2g44_db": 12.57, "gain_step_5g25_db": 14.38, "low_s21_2g44_db": 5.5245,
                 "low_s21_5g25_db": 2.7405, "low_s11_low_max_db": -22.56, "low_s11_high_max_db": -8.5536,
                 "low_k_min": 2.504, "low_delta_max": 0.8457},
    "noise": {"nf_2g44_db": 3.43, "nf_5g25_db": 3.24},
    "low_gain_noise": {"nf_2g44_db": 10.2, "nf_5g25_db": 11.7},
    "model": {"p1db_2g44_dbm": -18.36, "p1db_5g25_dbm": -20.3},
    "low_gain_compression_2g44": {"compression_2g44_db": 0.41},
    "low_gain_compression_5g25": {"compression_5g25_db": 0.27},
}


def write_run(root, corners=("tt",), drop=None, garble=None):
    for bench, figures in FIGURES.items():
        for corner in corners:
            folder = root / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            lines = [f"{name} = {value:.4f}" for name, value in figures.items() if name != drop]
            if bench == garble:
                lines.append("gain_db 4.0")
            log = "command.log" if bench == "model" else "post.log"
            (folder / log).write_text("\n".join(lines) + "\n")
    return root


def body(lines):
    """Rows of a list-table as lists of cells."""
    rows, cells = [], None
    for line in lines:
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows.append(cells)
        elif line.startswith("     - ") and cells is not None:
            cells.append(line[7:])
        elif line.strip() == "-" and cells is not None:
            cells.append("")
    return rows


def test_both_modes_side_by_side(tmp_path):
    run = write_run(tmp_path, ("tt", "slow_cold"))
    rows = body(modes_table(run, ["tt", "slow_cold"], {"tt": 3, "slow_cold": 1}))
    assert rows[0] == ["figure", "unit", "tt, code 3, high", "low", "slow_cold, code 1, high", "low"]
    table = {row[0]: row[2:] for row in rows[1:]}
    assert len(table) == len(MODE_ROWS)
    # high gain from sparam, low gain from the low_gain bench, in that order
    assert table["S21 at 5.25 GHz"][:2] == ["17.12", "2.74"]
    assert table["gain step at 2.44 GHz"][:2] == ["", "12.57"]
    assert table["input P1dB at 2.44 GHz, model"][:2] == ["-18.36", ""]
    assert table["least K, 0.1 to 15 GHz"][:2] == ["2.563", "2.504"]
    assert table["gain at -30 less gain at -10 dBm, 5.25 GHz"][:2] == ["", "0.27"]


def test_post_log_read_strictly(tmp_path):
    run = write_run(tmp_path)
    assert bench_figures(run, "noise", "tt") == {"nf_2g44_db": 3.43, "nf_5g25_db": 3.24}
    with pytest.raises(DatasheetError, match="cannot read"):
        bench_figures(run, "noise", "slow_hot")


def test_missing_figure_fails(tmp_path):
    run = write_run(tmp_path, drop="low_s11_high_max_db")
    with pytest.raises(DatasheetError, match="no low_s11_high_max_db"):
        modes_table(run, ["tt"], {"tt": 3})


def test_garbled_line_fails(tmp_path):
    run = write_run(tmp_path, garble="low_gain_noise")
    with pytest.raises(DatasheetError, match="unparsed 'gain_db 4.0'"):
        modes_table(run, ["tt"], {"tt": 3})


def test_missing_corner_fails(tmp_path):
    run = write_run(tmp_path, ("tt",))
    with pytest.raises(DatasheetError, match="cannot read"):
        modes_table(run, ["tt", "fast_cold"], {"tt": 3, "fast_cold": 5})
