import numpy as np
import pytest

GRID = 1e7 * np.arange(10, 1501)


def write(wrdata, name, s21_low, s21_high, s11=0.2):
    # s21 steps from its 2.4 GHz value to its 5.2 GHz value at 4 GHz
    s21 = np.where(GRID < 4e9, s21_low, s21_high).astype(complex)
    s11 = np.broadcast_to(np.asarray(s11, dtype=complex), GRID.shape)
    columns = {"s_1_1": s11, "s_2_1": s21, "s_1_2": 0.01 + 0j * GRID, "s_2_2": s11}
    return wrdata(name, "frequency", GRID, columns)


def test_known_step(wrdata, reduce):
    high = write(wrdata, "sparam.dat", 8.0, 7.0)
    low = write(wrdata, "sparam_low.dat", 2.0, 2.5, s11=0.3)
    result = reduce("low_gain", high, low)
    assert result.code == 0, result.err
    assert result.figures["gain_step_2g44_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-3)
    assert result.figures["gain_step_5g25_db"] == pytest.approx(20 * np.log10(7.0 / 2.5), abs=1e-3)
    assert result.figures["low_s21_2g44_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert result.figures["low_s11_high_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)


def test_swapped_modes_give_a_negative_step(wrdata, reduce):
    high = write(wrdata, "sparam.dat", 8.0, 7.0)
    low = write(wrdata, "sparam_low.dat", 2.0, 2.5)
    result = reduce("low_gain", low, high)
    assert result.figures["gain_step_2g44_db"] < 0 and result.figures["gain_step_5g25_db"] < 0


def test_low_gain_figures_come_from_the_low_gain_file(wrdata, reduce):
    high = write(wrdata, "sparam.dat", 8.0, 7.0, s11=0.1)
    low = write(wrdata, "sparam_low.dat", 2.0, 2.5, s11=0.4)
    result = reduce("low_gain", high, low)
    assert result.figures["low_s11_low_max_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-3)
    assert result.figures["low_delta_max"] == pytest.approx(abs(0.16 - 0.01 * 2.0), abs=0.02)


def test_missing_low_gain_file_fails(wrdata, reduce, tmp_path):
    high = write(wrdata, "sparam.dat", 8.0, 7.0)
    result = reduce("low_gain", high, tmp_path / "absent.dat")
    assert result.code == 2 and "no such file" in result.err


def test_garbled_low_gain_file_fails(wrdata, reduce, tmp_path):
    high = write(wrdata, "sparam.dat", 8.0, 7.0)
    garbled = tmp_path / "sparam_low.dat"
    garbled.write_text("frequency s_1_1 s_1_1\n1e8 x 0\n")
    result = reduce("low_gain", high, garbled)
    assert result.code == 2
