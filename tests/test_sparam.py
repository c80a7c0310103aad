import numpy as np
import pytest

GRID = 1e7 * np.arange(10, 1501)


def index(frequency):
    return int(np.argmin(np.abs(GRID - frequency)))


def decibel(value):
    return 20 * np.log10(abs(value))


def rollett(s11, s21, s12, s22):
    delta = abs(s11 * s22 - s12 * s21)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta**2) / (2 * abs(s12 * s21)), delta


def series(resistance):
    return resistance / (resistance + 100), 100 / (resistance + 100)


def write(wrdata, s11, s21, s12=None, s22=None, frequency=GRID):
    s12 = s21 if s12 is None else s12
    s22 = s11 if s22 is None else s22
    columns = {name: np.broadcast_to(np.asarray(values, dtype=complex), np.shape(frequency))
               for name, values in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22))}
    return wrdata("sparam.dat", "frequency", frequency, columns)


# known two-ports

def test_series_50_ohm(wrdata, reduce):
    result = reduce("sparam", write(wrdata, 1 / 3, 2 / 3))
    assert result.code == 0
    expected = {
        "s21_2g44_db": -3.5218, "s21_5g25_db": -3.5218, "s21_3g5_db": -3.5218,
        "notch_rejection_db": 0, "s11_low_max_db": -9.5424, "s11_high_max_db": -9.5424,
        "k_min": 1, "delta_max": 1 / 3, "gain_balance_db": 0,
    }
    assert result.figures == pytest.approx(expected, abs=1e-3)


def test_series_25_ohm(wrdata, reduce):
    s11, s21 = series(25)
    result = reduce("sparam", write(wrdata, s11, s21))
    assert result.figures["s21_2g44_db"] == pytest.approx(-1.9382, abs=1e-3)
    assert result.figures["s11_low_max_db"] == pytest.approx(-13.9794, abs=1e-3)
    assert result.figures["k_min"] == pytest.approx(1, abs=1e-3)
    assert result.figures["delta_max"] == pytest.approx(0.6, abs=1e-3)


def test_asymmetric_complex_two_port(wrdata, reduce):
    s11, s21, s12, s22 = 0.3j, -2 + 2j, 0.01j, 0.5
    k, delta = rollett(s11, s21, s12, s22)
    result = reduce("sparam", write(wrdata, s11, s21, s12, s22))
    assert result.figures["s21_5g25_db"] == pytest.approx(decibel(s21), abs=1e-3)
    assert result.figures["s11_high_max_db"] == pytest.approx(decibel(s11), abs=1e-3)
    assert result.figures["k_min"] == pytest.approx(k, abs=1e-3)
    assert result.figures["delta_max"] == pytest.approx(delta, abs=1e-3)
    assert k == pytest.approx(12.1853, abs=1e-3) and delta == pytest.approx(0.171172, abs=1e-5)


# picked frequencies

@pytest.mark.parametrize("low, high", [(0.8, 0.5), (0.5, 0.8)])
def test_band_gains_notch_and_balance(wrdata, reduce, low, high):
    s21 = np.full(len(GRID), 0.3)
    s21[index(2.44e9)], s21[index(5.25e9)], s21[index(3.5e9)] = low, high, 0.1
    result = reduce("sparam", write(wrdata, 1 / 3, s21))
    assert result.figures["s21_2g44_db"] == pytest.approx(decibel(low), abs=1e-3)
    assert result.figures["s21_5g25_db"] == pytest.approx(decibel(high), abs=1e-3)
    assert result.figures["s21_3g5_db"] == pytest.approx(-20, abs=1e-3)
    assert result.figures["notch_rejection_db"] == pytest.approx(decibel(low) + 20, abs=1e-3)
    assert result.figures["gain_balance_db"] == pytest.approx(4.0824, abs=1e-3)


def test_pick_tolerance(wrdata, reduce):
    shifted = GRID.copy()
    shifted[index(2.44e9)] += 0.5e6
    assert reduce("sparam", write(wrdata, 1 / 3, 2 / 3, frequency=shifted)).code == 0
    result = reduce("sparam", write(wrdata, 1 / 3, 2 / 3, frequency=np.delete(GRID, index(2.44e9))))
    assert result.code == 2
    assert "no point within 1 MHz of 2.44 GHz" in result.err


# worst points at either end

@pytest.mark.parametrize("band, figure, edges", [
    ((2.40e9, 2.48e9), "s11_low_max_db", (2.39e9, 2.49e9)),
    ((5.15e9, 5.35e9), "s11_high_max_db", (5.14e9, 5.36e9)),
])
@pytest.mark.parametrize("end", [0, 1])
def test_s11_band_maximum(wrdata, reduce, band, figure, edges, end):
    s11 = np.full(len(GRID), 1 / 3)
    s11[index(band[end])] = 0.5
    s11[index(band[1 - end])] = 0.4
    for outside in edges:
        s11[index(outside)] = 0.9
    result = reduce("sparam", write(wrdata, s11, 2 / 3))
    assert result.figures[figure] == pytest.approx(decibel(0.5), abs=1e-3)


@pytest.mark.parametrize("end", [0, -1])
def test_stability_worst_at_either_end(wrdata, reduce, end):
    frequency = np.concatenate(([0.09e9], GRID, [15.01e9]))
    s11, s21 = np.full(len(frequency), 1 / 3), np.full(len(frequency), 2 / 3)
    s11[[0, -1]], s21[[0, -1]] = 0.5, 1.2
    worst, other = (1, -2) if end == 0 else (-2, 1)
    s11[worst], s21[worst] = 0.2, 0.9
    s11[other], s21[other] = 0.25, 0.8
    k, delta = rollett(0.2, 0.9, 0.9, 0.2)
    result = reduce("sparam", write(wrdata, s11, s21, frequency=frequency))
    assert result.figures["k_min"] == pytest.approx(k, abs=1e-4)
    assert result.figures["delta_max"] == pytest.approx(delta, abs=1e-4)
    assert k == pytest.approx(0.93389, abs=1e-4) and delta == pytest.approx(0.77)


# coverage

@pytest.mark.parametrize("frequency", [GRID[1:], GRID[:-1]])
def test_span_not_covered(wrdata, reduce, frequency):
    result = reduce("sparam", write(wrdata, 1 / 3, 2 / 3, frequency=frequency))
    assert result.code == 2
    assert "expected 0.1 to 15 GHz" in result.err and result.out == ""


def test_real_s_column(wrdata, reduce):
    path = wrdata("sparam.dat", "frequency", GRID,
                  {"s_1_1": 1 / 3 + 0j, "s_2_1": np.full(len(GRID), 2 / 3), "s_1_2": 2 / 3 + 0j, "s_2_2": 1 / 3 + 0j})
    result = reduce("sparam", path)
    assert result.code == 2 and "s_2_1 is real" in result.err


def test_zero_transmission_fails(wrdata, reduce):
    s21 = np.full(len(GRID), 2 / 3)
    s21[index(3.5e9)] = 0
    path = write(wrdata, 1 / 3, s21)
    result = reduce("sparam", path)
    assert result.code == 2 and result.out == ""
    assert f"{path}: s21_3g5_db is not finite" in result.err
