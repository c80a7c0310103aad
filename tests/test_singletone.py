import math

import numpy as np
import pytest

from reducers.singletone import compression_point
from reducers.table import ReducerError

FREQUENCY = 2.44e9
SAMPLES = 16
PERIODS = 4
LEVELS = np.arange(-40.0, -4.9, 0.5)
GAIN, A3 = 5.0, 40.0


def port_amplitude(tone_dbm):
    """Peak voltage at a matched port for this available power from 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))


def stepped(levels=LEVELS, a3=A3, frequency=FREQUENCY):
    """Output y = GAIN (x - a3 x^3) of the port voltage x, one constant level a window."""
    step = 1 / (frequency * SAMPLES)
    count = SAMPLES * PERIODS
    time = step * np.arange(count * len(levels))
    amplitude = np.repeat([port_amplitude(level) for level in levels], count)
    x = amplitude * np.cos(2 * np.pi * frequency * time)
    starts = step * count * np.arange(len(levels))
    return time, GAIN * (x - a3 * x ** 3), 2 * x, starts, starts + step * count


def write(wrdata, levels=LEVELS, a3=A3, frequency=FREQUENCY, source_scale=1.0, step_levels=None):
    time, out, source, starts, stops = stepped(levels, a3, frequency)
    data = wrdata("singletone.dat", "time", time, {"v_out": out, "v_source": source_scale * source})
    steps = wrdata("steps.dat", "start", starts, {
        "stop": stops, "tone_dbm": np.asarray(levels if step_levels is None else step_levels),
        "frequency": np.full(len(levels), frequency)})
    return data, steps


def relative_gain(tone_dbm, a3=A3):
    """Fundamental over the port amplitude, GAIN (1 - 3/4 a3 A^2)."""
    return GAIN * (1 - 0.75 * a3 * port_amplitude(tone_dbm) ** 2)


def expected_p1db(a3=A3, drop_db=1.0):
    """Available power at which the cubic's fundamental gain is drop_db under that of the lowest step."""
    target = relative_gain(LEVELS[0], a3) * 10 ** (-drop_db / 20)
    amplitude_squared = (1 - target / GAIN) / (0.75 * a3)
    return 10 * math.log10(amplitude_squared / (2 * 50 * 1e-3))


def test_known_compression(wrdata, reduce):
    result = reduce("singletone", *write(wrdata))
    assert result.code == 0, result.err
    p1db = expected_p1db()
    assert result.figures["p1db_2g44_dbm"] == pytest.approx(p1db, abs=0.02)
    assert result.figures["op1db_2g44_dbm"] == pytest.approx(p1db + 20 * math.log10(relative_gain(p1db)), abs=0.02)
    assert result.figures["gain_2g44_db"] == pytest.approx(20 * math.log10(relative_gain(LEVELS[0])), abs=0.001)


def test_half_drop_is_not_taken(wrdata, reduce):
    # half a dB of drop comes about 2 dB earlier than one dB on this curve
    result = reduce("singletone", *write(wrdata))
    assert expected_p1db() - expected_p1db(drop_db=0.5) > 1.5
    assert result.figures["p1db_2g44_dbm"] - expected_p1db(drop_db=0.5) > 1.5


def test_four_times_the_cubic_halves_the_amplitude(wrdata, reduce):
    results = [reduce("singletone", *write(wrdata, a3=a3)).figures["p1db_2g44_dbm"] for a3 in (A3, 4 * A3)]
    assert results[0] - results[1] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_high_band_name(wrdata, reduce):
    result = reduce("singletone", *write(wrdata, frequency=5.25e9))
    assert result.code == 0, result.err
    assert set(result.figures) == {"p1db_5g25_dbm", "op1db_5g25_dbm", "gain_5g25_db"}


def test_falling_steps_fail(wrdata, reduce):
    result = reduce("singletone", *write(wrdata, levels=LEVELS[::-1]))
    assert result.code != 0 and result.figures == {}
    assert "does not rise" in result.err


def test_never_compressed_fails(wrdata, reduce):
    result = reduce("singletone", *write(wrdata, a3=0.0))
    assert result.code != 0 and result.figures == {}
    assert "never 1 dB" in result.err


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_source_at_the_wrong_level_fails(wrdata, reduce, scale):
    result = reduce("singletone", *write(wrdata, source_scale=scale))
    assert result.code != 0 and result.figures == {}
    assert "v_source" in result.err


def test_steps_file_at_other_levels_fails(wrdata, reduce):
    result = reduce("singletone", *write(wrdata, step_levels=LEVELS + 6))
    assert result.code != 0 and result.figures == {}


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_file_fails(wrdata, reduce, missing):
    paths = write(wrdata)
    paths[missing].unlink()
    result = reduce("singletone", *paths)
    assert result.code != 0 and result.figures == {}
    assert "no such file" in result.err


@pytest.mark.parametrize("garble", ["word", "short"])
def test_garbled_waveform_fails(wrdata, reduce, garble):
    data, steps = write(wrdata)
    lines = data.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "x1.2e-3") if garble == "word" else lines[100].rsplit(" ", 2)[0]
    data.write_text("\n".join(lines) + "\n")
    result = reduce("singletone", data, steps)
    assert result.code != 0 and result.figures == {}
    assert "line 101" in result.err


@pytest.mark.parametrize("garble", ["word", "short"])
def test_garbled_steps_fail(wrdata, reduce, garble):
    data, steps = write(wrdata)
    lines = steps.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[2], "-3O") if garble == "word" else " ".join(lines[3].split()[:3])
    steps.write_text("\n".join(lines) + "\n")
    result = reduce("singletone", data, steps)
    assert result.code != 0 and result.figures == {}
    assert "line 4" in result.err


@pytest.mark.parametrize("gain, expected", [
    # a larger drop before the crossing, then a smaller one
    ([10.0, 9.7, 8.5], -18 + 0.7 / 1.2 * 2),
    ([10.0, 9.1, 8.9], -18 + 0.1 / 0.2 * 2),
    # the first crossing counts, before or after a recovery
    ([10.0, 8.8, 9.4, 8.6], -20 + 1 / 1.2 * 2),
    ([10.0, 9.4, 8.8, 8.6], -18 + 0.4 / 0.6 * 2),
    # expansion above the lowest step is no compression
    ([10.0, 10.3, 9.5, 8.5], -16 + 0.5 / 1.0 * 2),
])
def test_compression_point(gain, expected):
    tone_dbm = -20 + 2 * np.arange(len(gain))
    assert compression_point(tone_dbm, gain) == pytest.approx(expected, abs=1e-9)


def test_compression_point_needs_two_steps():
    with pytest.raises(ReducerError, match="two steps"):
        compression_point([-20], [10.0])
