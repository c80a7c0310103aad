import numpy as np
import pytest

STEP = 5e-12
TIME = STEP * np.arange(int(round(162e-9 / STEP)) + 1)
FREQUENCY = 5.25e9
VDD = 1.2
SOURCE = 6.325e-3
RISE_NS, FALL_NS = 2.05, 62.05


def ramp(start_ns, stop_ns, first_db, last_db):
    share = np.clip((TIME - 1e-9 * start_ns) / (1e-9 * (stop_ns - start_ns)), 0, 1)
    return first_db + (last_db - first_db) * share


def gain_db(low_stop_ns=20.0, high_stop_ns=65.0):
    """16 dB, then -26 dB ramping to 5 dB after the rise, then 5 dB ramping to 16 dB after the fall."""
    low = ramp(RISE_NS + 2, RISE_NS + low_stop_ns, -26.0, 5.0)
    high = ramp(FALL_NS + 5, FALL_NS + high_stop_ns, 5.0, 16.0)
    return np.where(TIME < 1e-9 * RISE_NS, 16.0, np.where(TIME < 1e-9 * FALL_NS, low, high))


def pin(first, second):
    """low_gain with edges of 100 ps that cross vdd/2 at the rise and fall times."""
    up = np.clip((TIME - 1e-9 * RISE_NS) / 100e-12 + 0.5, 0, 1)
    down = np.clip((TIME - 1e-9 * FALL_NS) / 100e-12 + 0.5, 0, 1)
    level = up - down if first == "rise" else 1 - up + down
    return VDD * level


def write(wrdata, gain=None, low_gain=None, drop=None):
    gain = gain_db() if gain is None else gain
    v_source = SOURCE * np.sin(2 * np.pi * FREQUENCY * TIME)
    v_out = 0.5 * 10 ** (gain / 20) * v_source + 2e-3 * np.minimum(TIME / 100e-9, 1)
    columns = {"low_gain_pin": pin("rise", "fall") if low_gain is None else low_gain,
               "v_out": v_out, "v_source": v_source}
    if drop:
        del columns[drop]
    return wrdata("mode_gain.dat", "time", TIME, columns)


def run(reduce, path, *options):
    return reduce("mode_gain", path, "--vdd", str(VDD), *options)


def test_known_settling_in_both_directions(wrdata, reduce):
    # within 1 dB of 5 dB from 19.4 ns after the rise and of 16 dB from 59.5 ns after the fall,
    # each read at the end of the next 2 ns block
    result = run(reduce, write(wrdata))
    assert result.code == 0
    assert result.figures["final_low_db"] == pytest.approx(5, abs=0.02)
    assert result.figures["final_high_db"] == pytest.approx(16, abs=0.02)
    assert 19.4 <= result.figures["settle_low_ns"] <= 23.5
    assert 59.5 <= result.figures["settle_high_ns"] <= 63.6
    assert result.figures["low_span_ns"] == pytest.approx(60, abs=0.01)
    assert result.figures["high_span_ns"] == pytest.approx(99.95, abs=0.01)


def test_late_excursion_counts(wrdata, reduce):
    # a 3 dB dip from 30 to 32 ns after the rise, after the gain has entered the band
    gain = gain_db()
    gain[(TIME > 1e-9 * (RISE_NS + 30)) & (TIME < 1e-9 * (RISE_NS + 32))] -= 3
    result = run(reduce, write(wrdata, gain=gain))
    assert result.code == 0
    assert 32.0 <= result.figures["settle_low_ns"] <= 36.0
    assert 59.5 <= result.figures["settle_high_ns"] <= 63.6


def test_no_change_settles_at_once(wrdata, reduce):
    result = run(reduce, write(wrdata, gain=np.full(len(TIME), 12.0)))
    assert result.code == 0
    assert result.figures["settle_low_ns"] == 0
    assert result.figures["settle_high_ns"] == 0
    assert result.figures["final_low_db"] == pytest.approx(12, abs=0.02)


def test_swapped_edges(wrdata, reduce):
    result = run(reduce, write(wrdata, low_gain=pin("fall", "rise")))
    assert result.code == 2
    assert "low_gain should rise and fall, found fall rise" in result.err


def test_single_edge(wrdata, reduce):
    result = run(reduce, write(wrdata, low_gain=VDD * np.clip((TIME - 2e-9) / 100e-12, 0, 1)))
    assert result.code == 2
    assert "low_gain should rise and fall, found rise" in result.err


def test_still_moving_before_the_fall(wrdata, reduce):
    # 31 dB over 53 ns, about 1.1 dB between the first and the last block of the last 20 ns
    result = run(reduce, write(wrdata, gain=gain_db(low_stop_ns=55)))
    assert result.code == 2
    assert "in low gain: the gain still moves by" in result.err


def test_still_moving_at_the_end(wrdata, reduce):
    result = run(reduce, write(wrdata, gain=gain_db(high_stop_ns=150)))
    assert result.code == 2
    assert "in high gain: the gain still moves by" in result.err


def test_missing_file(tmp_path, reduce):
    result = run(reduce, tmp_path / "mode_gain.dat")
    assert result.code == 2
    assert "no such file" in result.err


def test_missing_column(wrdata, reduce):
    result = run(reduce, write(wrdata, drop="low_gain_pin"))
    assert result.code == 2
    assert "no column low_gain_pin" in result.err


def test_garbled_file(wrdata, reduce):
    path = write(wrdata)
    lines = path.read_text().splitlines()
    lines[7] = lines[7][:20] + "nan?" + lines[7][24:]
    path.write_text("\n".join(lines) + "\n")
    result = run(reduce, path)
    assert result.code == 2
