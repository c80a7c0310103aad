import numpy as np
import pytest

STEP = 10e-12
TIME = STEP * np.arange(20001)
LOW, HIGH = 2.44e9, 5.25e9
AMPLITUDE = 3.162e-3


def tones(time, low_gain, high_gain):
    source = AMPLITUDE * (np.sin(2 * np.pi * LOW * time) + np.sin(2 * np.pi * HIGH * time))
    out = AMPLITUDE / 2 * (low_gain * np.sin(2 * np.pi * LOW * time + 0.7)
                           + high_gain * np.sin(2 * np.pi * HIGH * time - 1.9))
    return out, source


def write(wrdata, time, out, source):
    return wrdata("function.dat", "time", time, {"v_out": out, "v_source": source})


@pytest.mark.parametrize("low_db, high_db", [(10, 12), (12, 10), (-3, 4)])
def test_band_gains(wrdata, reduce, low_db, high_db):
    out, source = tones(TIME, 10 ** (low_db / 20), 10 ** (high_db / 20))
    result = reduce("function", write(wrdata, TIME, out, source))
    assert result.code == 0
    expected = {"gain_2g44_db": low_db, "gain_5g25_db": high_db, "gain_min_db": min(low_db, high_db)}
    assert result.figures == pytest.approx(expected, abs=1e-3)


def test_half_source_is_0_db(wrdata, reduce):
    out, source = tones(TIME, 1, 1)
    result = reduce("function", write(wrdata, TIME, out, source))
    assert result.figures["gain_min_db"] == pytest.approx(0, abs=1e-3)


def test_window_excludes_both_ends(wrdata, reduce):
    out, source = tones(TIME, 3.162, 3.162)
    out = out + 0.5 * np.sin(2 * np.pi * LOW * TIME) * (TIME < 7.995e-9)
    out[np.argmin(np.abs(TIME - 28e-9))] += 1.0
    result = reduce("function", write(wrdata, TIME, out, source))
    assert result.figures["gain_2g44_db"] == pytest.approx(9.9995, abs=1e-3)
    assert result.figures["gain_5g25_db"] == pytest.approx(9.9995, abs=1e-3)


def test_window_options(wrdata, reduce):
    out, source = tones(TIME, 2, 2)
    out = out + 0.5 * (TIME < 60e-9)
    result = reduce("function", write(wrdata, TIME, out, source), "--start", "80e-9", "--window", "100e-9")
    assert result.figures["gain_min_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)


def test_window_without_whole_periods(wrdata, reduce):
    out, source = tones(TIME, 10 ** (6 / 20), 10 ** (14 / 20))
    result = reduce("function", write(wrdata, TIME, out, source), "--start", "10.37e-9", "--window", "27.37e-9")
    assert result.figures == pytest.approx({"gain_2g44_db": 6, "gain_5g25_db": 14, "gain_min_db": 6}, abs=1e-3)


def test_settling_drift_is_rejected(wrdata, reduce):
    out, source = tones(TIME, 1, 1)
    out = out + 10e-3 * np.exp(-TIME / 20e-9)
    result = reduce("function", write(wrdata, TIME, out, source))
    assert result.figures["gain_2g44_db"] == pytest.approx(0, abs=0.01)
    assert result.figures["gain_5g25_db"] == pytest.approx(0, abs=0.01)


# files that must fail

def test_window_not_covered(wrdata, reduce):
    time = TIME[TIME < 25e-9]
    result = reduce("function", write(wrdata, time, *tones(time, 1, 1)))
    assert result.code == 2 and "window is 8e-09 to 2.8e-08 s" in result.err


def test_non_uniform_sampling(wrdata, reduce):
    time = TIME.copy()
    time[7000] += 0.2 * STEP
    result = reduce("function", write(wrdata, time, *tones(time, 1, 1)))
    assert result.code == 2 and "not uniformly sampled" in result.err


def test_window_off_grid(wrdata, reduce):
    result = reduce("function", write(wrdata, TIME, *tones(TIME, 1, 1)), "--window", "20.005e-9")
    assert result.code == 2 and "not a whole number" in result.err


def test_above_nyquist(wrdata, reduce):
    time = 100e-12 * np.arange(2001)
    result = reduce("function", write(wrdata, time, *tones(time, 1, 1)))
    assert result.code == 2 and "5.25 GHz is above the Nyquist frequency" in result.err


def test_missing_source_tone(wrdata, reduce):
    out, source = tones(TIME, 1, 1)
    source = AMPLITUDE * np.sin(2 * np.pi * LOW * TIME)
    result = reduce("function", write(wrdata, TIME, out, source))
    assert result.code == 2 and "no tone at 5.25 GHz" in result.err and result.out == ""


def test_window_start_off_grid(wrdata, reduce):
    result = reduce("function", write(wrdata, TIME, *tones(TIME, 1, 1)), "--start", "8.004e-9")
    assert result.code == 2 and "not on the sample grid" in result.err


def test_window_too_short_for_the_tones(wrdata, reduce):
    result = reduce("function", write(wrdata, TIME, *tones(TIME, 1, 1)), "--window", "10e-9")
    assert result.code == 2 and "resolves the tones by only 28.1 bins" in result.err
