import numpy as np
import pytest

STEP = 5e-12
TIME = STEP * np.arange(int(round(500e-9 / STEP)) + 1)
FREQUENCY = 5.25e9
VDD = 1.2
SOURCE = 6.325e-3
RISE_NS = 2.05


def gain_db(low_db=-30.0, high_db=15.0, start_ns=100.0, stop_ns=300.0):
    """Gain in dB that ramps linearly from LOW_DB to HIGH_DB between two times after the rise."""
    share = np.clip((TIME - 1e-9 * (RISE_NS + start_ns)) / (1e-9 * (stop_ns - start_ns)), 0, 1)
    return low_db + (high_db - low_db) * share


def write(wrdata, gain=None, en=None, drop=None):
    gain = gain_db() if gain is None else gain
    v_source = SOURCE * np.sin(2 * np.pi * FREQUENCY * TIME)
    v_out = 0.5 * 10 ** (gain / 20) * v_source + 2e-3 * np.minimum(TIME / 200e-9, 1)
    en = VDD * np.clip((TIME - 2e-9) / 100e-12, 0, 1) if en is None else en
    columns = {"en_pin": en, "v_out": v_out, "v_source": v_source}
    if drop:
        del columns[drop]
    return wrdata("wake_gain.dat", "time", TIME, columns)


def run(reduce, path, *options):
    return reduce("wake_gain", path, "--vdd", str(VDD), *options)


def test_known_settling(wrdata, reduce):
    # within 1 dB of 15 dB from 295.6 ns after the rise, read at the end of the next 2 ns block
    result = run(reduce, write(wrdata))
    assert result.code == 0
    assert result.figures["gain_final_db"] == pytest.approx(15, abs=0.02)
    assert result.figures["gain_sleep_db"] == pytest.approx(-30, abs=0.05)
    assert 295.6 <= result.figures["gain_settle_ns"] <= 298.0


def test_settled_before_the_rise(wrdata, reduce):
    result = run(reduce, write(wrdata, gain=np.full(len(TIME), 12.0)))
    assert result.figures["gain_settle_ns"] == 0
    assert result.figures["gain_final_db"] == pytest.approx(12, abs=0.02)


def test_falling_en(wrdata, reduce):
    en = VDD * (1 - np.clip((TIME - 2e-9) / 100e-12, 0, 1))
    result = run(reduce, write(wrdata, en=en))
    assert result.code == 2
    assert "en should rise once, found fall" in result.err


def test_still_moving_at_the_end(wrdata, reduce):
    # 45 dB over 600 ns, about 1.4 dB between the first and the last block of the last 20 ns
    result = run(reduce, write(wrdata, gain=gain_db(stop_ns=700)))
    assert result.code == 2
    assert "the gain still moves by 1.36 dB" in result.err


def test_missing_file(tmp_path, reduce):
    result = run(reduce, tmp_path / "wake_gain.dat")
    assert result.code == 2
    assert "no such file" in result.err


def test_missing_column(wrdata, reduce):
    result = run(reduce, write(wrdata, drop="v_source"))
    assert result.code == 2
    assert "no column v_source" in result.err


def test_garbled_file(wrdata, reduce):
    path = write(wrdata)
    lines = path.read_text().splitlines()
    lines[7] = lines[7][:20] + "nan?" + lines[7][24:]
    path.write_text("\n".join(lines) + "\n")
    result = run(reduce, path)
    assert result.code == 2
