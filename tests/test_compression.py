import math

import numpy as np
import pytest

FREQUENCY = 5.25e9
SAMPLES = 16
PERIODS = 4


def write(wrdata, levels, gains_db, frequency=FREQUENCY):
    """A tone at each level whose output is the port voltage times the step's gain."""
    step = 1 / (frequency * SAMPLES)
    count = SAMPLES * PERIODS
    time = step * np.arange(count * len(levels))
    port = np.repeat([math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) for level in levels], count)
    gain = np.repeat([10 ** (value / 20) for value in gains_db], count)
    x = port * np.cos(2 * np.pi * frequency * time)
    data = wrdata("singletone.dat", "time", time, {"v_out": gain * x, "v_source": 2 * x})
    starts = step * count * np.arange(len(levels))
    steps = wrdata("steps.dat", "start", starts, {"stop": starts + step * count, "tone_dbm": np.asarray(levels),
                                                  "frequency": np.full(len(levels), frequency)})
    return data, steps


def test_known_compression(wrdata, reduce):
    result = reduce("compression", *write(wrdata, [-30.0, -10.0], [6.0, 5.4]))
    assert result.code == 0, result.err
    assert result.figures["gain_5g25_db"] == pytest.approx(6.0, abs=1e-3)
    assert result.figures["compression_5g25_db"] == pytest.approx(0.6, abs=1e-3)
    assert (result.figures["low_dbm"], result.figures["high_dbm"]) == (-30.0, -10.0)


def test_expansion_reads_negative(wrdata, reduce):
    result = reduce("compression", *write(wrdata, [-30.0, -10.0], [6.0, 6.5], frequency=2.44e9))
    assert result.figures["compression_2g44_db"] == pytest.approx(-0.5, abs=1e-3)


def test_three_steps_fail(wrdata, reduce):
    result = reduce("compression", *write(wrdata, [-30.0, -20.0, -10.0], [6.0, 5.9, 5.4]))
    assert result.code == 2 and "expected a low and a high level" in result.err


def test_falling_levels_fail(wrdata, reduce):
    result = reduce("compression", *write(wrdata, [-10.0, -30.0], [5.4, 6.0]))
    assert result.code == 2 and "does not rise" in result.err


def test_missing_file_fails(reduce, tmp_path):
    result = reduce("compression", tmp_path / "singletone.dat", tmp_path / "steps.dat")
    assert result.code == 2
