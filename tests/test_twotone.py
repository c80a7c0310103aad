import math

import numpy as np
import pytest

STEP = 5e-12
TIME = STEP * np.arange(30001)
LOW, HIGH = 2.43e9, 2.45e9
TONE_DBM = -30.0
# open-circuit amplitude of one tone at TONE_DBM available from 50 ohm
SOURCE = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))


def cubic(time, gain, a3, extra_low=0.0, extra_high=0.0):
    """Output y = gain (x + a3 x^3) of the port voltage x, with extra lines at the two products."""
    x = SOURCE / 2 * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    out = gain * (x + a3 * x ** 3)
    out += extra_low * np.cos(2 * np.pi * (2 * LOW - HIGH) * time)
    out += extra_high * np.cos(2 * np.pi * (2 * HIGH - LOW) * time)
    source = SOURCE * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    return out, source


def expected_iip3(gain, a3, product):
    """IIP3 from the cubic's exact line amplitudes, for a product line of this amplitude."""
    amplitude = SOURCE / 2
    fundamental = gain * (amplitude + 9 / 4 * a3 * amplitude ** 3)

    def dbm(value):
        return 10 * math.log10(value ** 2 / 100 / 1e-3)

    return TONE_DBM + (dbm(abs(fundamental)) - dbm(abs(product))) / 2


def write(wrdata, tmp_path, out, source, tones=f"{LOW:g} {HIGH:g} {TONE_DBM:g}"):
    data = wrdata("twotone.dat", "time", TIME, {"v_out": out, "v_source": source})
    tones_path = tmp_path / "tones.dat"
    tones_path.write_text(tones + "\n")
    return data, tones_path


def test_known_cubic(wrdata, reduce, tmp_path):
    gain, a3 = 5.0, -40.0
    out, source = cubic(TIME, gain, a3)
    result = reduce("twotone", *write(wrdata, tmp_path, out, source))
    assert result.code == 0, result.err
    product = gain * 3 / 4 * abs(a3) * (SOURCE / 2) ** 3
    assert result.figures["iip3_2g44_dbm"] == pytest.approx(expected_iip3(gain, a3, product), abs=0.01)
    assert result.figures["gain_2g44_db"] == pytest.approx(
        10 * math.log10((gain * SOURCE / 2 * (1 + 9 / 4 * a3 * (SOURCE / 2) ** 2)) ** 2 / 100 / 1e-3) - TONE_DBM,
        abs=0.01)


def test_double_amplitude_moves_iip3(wrdata, reduce, tmp_path):
    # a cubic twice as strong lowers IIP3 by 3 dB
    results = []
    for a3 in (-40.0, -80.0):
        out, source = cubic(TIME, 5.0, a3)
        results.append(reduce("twotone", *write(wrdata, tmp_path, out, source)).figures["iip3_2g44_dbm"])
    assert results[0] - results[1] == pytest.approx(10 * math.log10(2) / 1, abs=0.05)


@pytest.mark.parametrize("extra_low, extra_high", [(-2e-4, 0.0), (0.0, -2e-4)])
def test_worse_product_side_sets_iip3(wrdata, reduce, tmp_path, extra_low, extra_high):
    gain, a3 = 5.0, -40.0
    out, source = cubic(TIME, gain, a3, extra_low, extra_high)
    result = reduce("twotone", *write(wrdata, tmp_path, out, source))
    assert result.code == 0, result.err
    # the extra line adds to the negative cubic's product on one side only
    product = abs(gain * 3 / 4 * a3 * (SOURCE / 2) ** 3 - 2e-4)
    assert result.figures["iip3_2g44_dbm"] == pytest.approx(expected_iip3(gain, a3, product), abs=0.01)


def test_high_band_name(wrdata, reduce, tmp_path):
    low, high = 5.24e9, 5.26e9
    x = SOURCE / 2 * (np.cos(2 * np.pi * low * TIME) + np.cos(2 * np.pi * high * TIME))
    out = 3 * (x - 30 * x ** 3)
    source = 2 * x
    result = reduce("twotone", *write(wrdata, tmp_path, out, source, f"{low:g} {high:g} {TONE_DBM:g}"))
    assert result.code == 0, result.err
    assert set(result.figures) == {"iip3_5g25_dbm", "gain_5g25_db", "im3_5g25_dbc"}


def test_missing_tones_file_fails(wrdata, reduce, tmp_path):
    out, source = cubic(TIME, 5.0, -40.0)
    data, tones = write(wrdata, tmp_path, out, source)
    tones.unlink()
    result = reduce("twotone", data, tones)
    assert result.code != 0 and result.figures == {}


def test_garbled_tones_file_fails(wrdata, reduce, tmp_path):
    out, source = cubic(TIME, 5.0, -40.0)
    result = reduce("twotone", *write(wrdata, tmp_path, out, source, "2.43e9 two -30"))
    assert result.code != 0 and result.figures == {}


def test_garbled_waveform_fails(wrdata, reduce, tmp_path):
    out, source = cubic(TIME, 5.0, -40.0)
    data, tones = write(wrdata, tmp_path, out, source)
    data.write_text(data.read_text()[:5000] + "\nnot a number row\n")
    result = reduce("twotone", data, tones)
    assert result.code != 0 and result.figures == {}


def test_source_at_half_the_tone_power_fails(wrdata, reduce, tmp_path):
    out, source = cubic(TIME, 5.0, -40.0)
    result = reduce("twotone", *write(wrdata, tmp_path, out, source / 2))
    assert result.code != 0
