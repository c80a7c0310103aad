import numpy as np
import pytest

TIME = 1e-9 * np.arange(5311)
VDD = 1.2
NODES = ("in1", "out1", "in2", "out2", "vbp", "pgate1", "pgate2")
RUNNING = {"in1": 0.65, "out1": 0.65, "in2": 0.71, "out2": 0.71, "vbp": 0.45, "pgate1": 0.45, "pgate2": 0.45}
SLEEPING = {"in1": 0.1, "out1": 0.1, "in2": 0.08, "out2": 0.08, "vbp": VDD, "pgate1": VDD, "pgate2": VDD}
CURRENT = 10e-3

# en edges in ns: each takes 20 ns, so en crosses vdd/2 10 ns after it starts to move
FALL_LONG, RISE_LONG, FALL_SHORT, RISE_SHORT = 10, 2260, 3760, 3810
EDGE = 20


def en_level(edges=(FALL_LONG, RISE_LONG, FALL_SHORT, RISE_SHORT), first_high=True):
    level = np.full(len(TIME), VDD if first_high else 0.0)
    for index, start in enumerate(edges):
        falling = (index % 2 == 0) == first_high
        ramp = np.clip((TIME - 1e-9 * start) / (1e-9 * EDGE), 0, 1)
        step = VDD * ramp
        level = np.where(TIME >= 1e-9 * start, VDD - step if falling else step, level)
    return level


def asleep():
    """True from each fall to the following rise, both where en crosses vdd/2."""
    half = EDGE / 2
    return ((TIME >= 1e-9 * (FALL_LONG + half)) & (TIME < 1e-9 * (RISE_LONG + half))) | \
        ((TIME >= 1e-9 * (FALL_SHORT + half)) & (TIME < 1e-9 * (RISE_SHORT + half)))


def decay(name, crossing_ns, span_ns, depth=None):
    """A node back from its sleep value that reaches 10 mV of its running value at a known time."""
    running = RUNNING[name]
    depth = depth if depth is not None else 0.5
    deviation = depth * np.clip((1e-9 * (crossing_ns + span_ns) - TIME) / (1e-9 * span_ns), 0, 1)
    return running + np.sign(SLEEPING[name] - running) * deviation


def nodes(**settling):
    """Waveforms at their running values, asleep where en is low, settling as given after each rise."""
    waveforms = {}
    for name in NODES:
        values = np.where(asleep(), SLEEPING[name], RUNNING[name])
        for crossing, span in settling.get(name, ()):
            after = TIME >= 1e-9 * crossing
            values = np.where(after & ~asleep(), decay(name, crossing, span), values)
        waveforms[name] = values
    return waveforms


def current(sleep=0.3e-6, early=None, settling=()):
    values = np.where(asleep(), sleep, CURRENT)
    if early is not None:
        values = np.where(TIME < 1e-9 * (FALL_LONG + 10 + 2000), np.where(asleep(), early, values), values)
    for crossing, span, share in settling:
        after = (TIME >= 1e-9 * crossing) & ~asleep()
        values = np.where(after, CURRENT * (1 - share * np.clip((1e-9 * (crossing + span) - TIME) / (1e-9 * span), 0, 1)),
                          values)
    return values


def write(wrdata, waveforms=None, supply=None, en=None, operating_point=None, drop=None):
    columns = {"en_pin": en_level() if en is None else en,
               "supply_current": current() if supply is None else supply}
    columns.update(nodes() if waveforms is None else waveforms)
    if drop:
        del columns[drop]
    enable = wrdata("enable.dat", "time", TIME, columns)
    values = dict(RUNNING if operating_point is None else operating_point, supply_current=CURRENT)
    op = enable.with_name("op.dat")
    op.write_text("".join(f"{name} {value:.6e}\n" for name, value in values.items()))
    return enable, op


def run(reduce, files, *options):
    return reduce("enable", *files, "--vdd", str(VDD), *options)


LONG = RISE_LONG + EDGE / 2
SHORT = RISE_SHORT + EDGE / 2


# wake-up, counted from en crossing vdd/2

def test_settled_at_once(wrdata, reduce):
    result = run(reduce, write(wrdata))
    assert result.code == 0
    assert result.figures["wake_ns"] == 0
    assert result.figures["wake_short_ns"] == 0
    assert result.figures["short_sleep_ns"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("node", NODES)
def test_known_wake(wrdata, reduce, node):
    # 0.5 V back to 10 mV over 505 ns: inside from 494.9 ns, the next sample after 494 ns
    waveforms = nodes(**{node: [(LONG, 505), (SHORT, 305)]})
    result = run(reduce, write(wrdata, waveforms))
    assert result.code == 0
    assert result.figures["wake_ns"] == pytest.approx(495, abs=1e-6)
    assert result.figures["wake_short_ns"] == pytest.approx(299, abs=1e-6)
    assert f"note: wake_ns: {node} settles last" in result.out


def test_supply_current_band(wrdata, reduce):
    # 10% low, back to 2% at 645.6 ns
    supply = current(settling=[(LONG, 807, 0.1)])
    result = run(reduce, write(wrdata, supply=supply))
    assert result.figures["wake_ns"] == pytest.approx(646, abs=1e-6)
    assert "note: wake_ns: supply_current settles last" in result.out


@pytest.mark.parametrize("order", [("in1", "out2"), ("out2", "in1")])
def test_slowest_node_in_both_orders(wrdata, reduce, order):
    slow, fast = order
    waveforms = nodes(**{slow: [(LONG, 505)], fast: [(LONG, 305), (SHORT, 505)]})
    result = run(reduce, write(wrdata, waveforms))
    assert result.figures["wake_ns"] == pytest.approx(495, abs=1e-6)
    assert result.figures["wake_short_ns"] == pytest.approx(495, abs=1e-6)
    assert f"note: wake_ns: {slow} settles last" in result.out
    assert f"note: wake_short_ns: {fast} settles last" in result.out


def test_never_back_is_a_lower_bound(wrdata, reduce):
    waveforms = nodes()
    waveforms["vbp"] = np.where(TIME > 1e-9 * LONG, RUNNING["vbp"] + 0.015, waveforms["vbp"])
    result = run(reduce, write(wrdata, waveforms))
    assert result.figures["wake_ns"] == pytest.approx(FALL_SHORT - RISE_LONG, abs=1e-6)
    assert result.figures["wake_short_ns"] == pytest.approx(TIME[-1] * 1e9 - SHORT, abs=1e-6)
    assert "vbp is still outside its band at the end of the 1500 ns window, so the figure is a lower bound" in result.out


# sleep current

def test_sleep_current(wrdata, reduce):
    result = run(reduce, write(wrdata))
    assert result.figures["sleep_current_ua"] == pytest.approx(0.3, abs=1e-4)


def test_sleep_window_after_two_microseconds(wrdata, reduce):
    # twice the current until 2 us after en crosses vdd/2 must not count
    result = run(reduce, write(wrdata, supply=current(early=0.6e-6)))
    assert result.figures["sleep_current_ua"] == pytest.approx(0.3, abs=1e-4)


# edges

def test_swapped_edges(wrdata, reduce):
    result = run(reduce, write(wrdata, en=en_level(first_high=False)))
    assert result.code == 2
    assert "en should fall, rise, fall and rise, found rise fall rise fall" in result.err


def test_missing_short_sleep(wrdata, reduce):
    result = run(reduce, write(wrdata, en=en_level(edges=(FALL_LONG, RISE_LONG))))
    assert result.code == 2
    assert "found fall rise" in result.err


def test_sleep_too_short(wrdata, reduce):
    result = run(reduce, write(wrdata, en=en_level(edges=(FALL_LONG, 1000, FALL_SHORT, RISE_SHORT))))
    assert result.code == 2
    assert "shorter than the 2200 ns" in result.err


# bad input

def test_missing_file(tmp_path, reduce):
    result = run(reduce, [tmp_path / "enable.dat", tmp_path / "op.dat"])
    assert result.code == 2
    assert "no such file" in result.err


def test_missing_column(wrdata, reduce):
    result = run(reduce, write(wrdata, drop="pgate2"))
    assert result.code == 2
    assert "no column pgate2" in result.err


def test_missing_operating_point(wrdata, reduce):
    values = dict(RUNNING)
    del values["pgate1"]
    result = run(reduce, write(wrdata, operating_point=values))
    assert result.code == 2
    assert "no value for pgate1" in result.err


def test_garbled_file(wrdata, reduce):
    enable, op = write(wrdata)
    lines = enable.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    enable.write_text("\n".join(lines) + "\n")
    result = run(reduce, [enable, op])
    assert result.code == 2
    assert "is not a number" in result.err


# en held low from the start, then raised once

def held(wrdata, settle=None):
    en = en_level(edges=(RISE_LONG,), first_high=False)
    low = TIME < 1e-9 * LONG
    waveforms = {}
    for name in NODES:
        waveforms[name] = np.where(low, SLEEPING[name], RUNNING[name])
    if settle:
        name, span = settle
        waveforms[name] = np.where(low, SLEEPING[name], decay(name, LONG, span))
    supply = np.where(TIME < 1e-9 * (LONG - 200), 0.6e-6, np.where(low, 0.2e-6, CURRENT))
    columns = {"en_pin": en, "supply_current": supply}
    columns.update(waveforms)
    enable = wrdata("enable.dat", "time", TIME, columns)
    op = enable.with_name("op.dat")
    op.write_text("".join(f"{name} {value:.6e}\n" for name, value in dict(RUNNING, supply_current=CURRENT).items()))
    return enable, op


def test_held_known_wake(wrdata, reduce):
    result = run(reduce, held(wrdata, ("out1", 505)), "--held")
    assert result.code == 0
    assert result.figures["wake_ns"] == pytest.approx(495, abs=1e-6)
    # window from 300 to 100 ns before the rise, half at 0.6 uA and half at 0.2 uA
    assert result.figures["held_sleep_current_ua"] == pytest.approx(0.4, abs=2e-3)


def test_held_refuses_two_sleeps(wrdata, reduce):
    result = run(reduce, write(wrdata), "--held")
    assert result.code == 2
    assert "en should rise once, found fall rise fall rise" in result.err
