import numpy as np
import pytest

TIME = 1e-9 * np.arange(3001)
NODES = ("in1", "out1", "in2", "out2", "vbp")
FINALS = {"in1": 0.55, "out1": 0.6, "in2": 0.58, "out2": 0.62, "vbp": 0.45}
CURRENT = 10e-3
T90_NS = 86


def ramp(final):
    return final * np.minimum(TIME / 100e-9, 1)


def write(wrdata, nodes=None, current=CURRENT, operating_point=None, supply=CURRENT):
    waveforms = {name: ramp(final) for name, final in FINALS.items()}
    waveforms.update(nodes or {})
    columns = {"vdd_pin": 1.2 * np.minimum(TIME / 95e-9, 1),
               "supply_current": np.broadcast_to(current, TIME.shape)}
    columns.update(waveforms)
    startup = wrdata("startup.dat", "time", TIME, columns)
    values = dict(FINALS if operating_point is None else operating_point, supply_current=supply)
    op = startup.with_name("op.dat")
    op.write_text("".join(f"{name} {value:.6e}\n" for name, value in values.items()))
    return startup, op


def run(reduce, files, *options):
    return reduce("startup", *files, "--vdd", "1.2", *options)


# settling shapes

@pytest.mark.parametrize("node", NODES)
def test_monotonic_from_below(wrdata, reduce, node):
    deviation = 0.6 * np.clip((500e-9 - TIME) / 400e-9, 0, 1)
    result = run(reduce, write(wrdata, {node: FINALS[node] - deviation}))
    assert result.code == 0
    assert result.figures["settle_ns"] == pytest.approx(494 - T90_NS, abs=1e-6)


@pytest.mark.parametrize("node", ["in1", "vbp"])
def test_overshoot(wrdata, reduce, node):
    rise = (FINALS[node] + 0.1) * TIME / 200e-9
    decay = FINALS[node] + 0.1 * np.clip((705e-9 - TIME) / 505e-9, 0, 1)
    result = run(reduce, write(wrdata, {node: np.where(TIME < 200e-9, rise, decay)}))
    assert result.figures["settle_ns"] == pytest.approx(655 - T90_NS, abs=1e-6)


def test_never_outside_after_t90(wrdata, reduce):
    nodes = {name: np.where(TIME < 60e-9, 0, final + 5e-3 * np.sin(2 * np.pi * TIME / 50e-9))
             for name, final in FINALS.items()}
    result = run(reduce, write(wrdata, nodes))
    assert result.figures["settle_ns"] == 0


def test_oscillating_never_settles(wrdata, reduce):
    period = 7e-9
    wave = FINALS["out2"] + 0.1 * np.sin(2 * np.pi * (TIME - TIME[-1]) / period)
    result = run(reduce, write(wrdata, {"out2": wave}))
    assert result.figures["settle_ns"] > 2800


# agreement with the operating point

def test_dead_core_withheld(wrdata, reduce):
    dead = {name: np.zeros(len(TIME)) for name in NODES}
    result = run(reduce, write(wrdata, dead, current=0.1e-3))
    assert result.code == 0
    assert "settle_ns" not in result.figures
    assert result.figures["state_error_mv"] == pytest.approx(620, abs=1e-3)
    assert result.figures["supply_error_pct"] == pytest.approx(99, abs=1e-3)
    assert result.figures["power_mw"] == pytest.approx(0.12, abs=1e-4)
    assert "note: final state differs" in result.out and "settle_ns withheld" in result.out


def test_supply_mismatch_withheld(wrdata, reduce):
    result = run(reduce, write(wrdata, current=12e-3))
    assert "settle_ns" not in result.figures
    assert result.figures["supply_error_pct"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("small, large", [("in1", "vbp"), ("vbp", "in1")])
def test_state_error_largest_node(wrdata, reduce, small, large):
    operating_point = dict(FINALS)
    operating_point[small] += 3e-3
    operating_point[large] -= 7e-3
    result = run(reduce, write(wrdata, operating_point=operating_point))
    assert result.figures["state_error_mv"] == pytest.approx(7, abs=1e-3)
    assert result.figures["settle_ns"] > 0


# power

def test_power_over_last_200_ns(wrdata, reduce):
    current = np.where(TIME < 2800e-9, 50e-3, 9e-3 + 2e-3 * (TIME - 2800e-9) / 200e-9)
    files = write(wrdata, current=current)
    result = run(reduce, files)
    assert result.figures["power_mw"] == pytest.approx(12, abs=1e-4)
    assert result.figures["supply_error_pct"] == pytest.approx(0, abs=1e-3)
    result = reduce("startup", *files, "--vdd", "1.08", "--window-ns", "100")
    assert result.figures["power_mw"] == pytest.approx(1.08 * 10.5, abs=1e-4)


def test_vdd_from_environment(wrdata, reduce, monkeypatch):
    files = write(wrdata)
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert reduce("startup", *files).figures["power_mw"] == pytest.approx(13.2, abs=1e-4)
    monkeypatch.delenv("SIGNOFF_VDD")
    result = reduce("startup", *files)
    assert result.code == 2 and "no supply voltage" in result.err and result.out == ""


def test_band_option(wrdata, reduce):
    deviation = 0.6 * np.clip((500e-9 - TIME) / 400e-9, 0, 1)
    result = run(reduce, write(wrdata, {"in2": FINALS["in2"] - deviation}), "--band-mv", "65")
    assert result.figures["settle_ns"] == pytest.approx(457 - T90_NS, abs=1e-6)


def test_run_shorter_than_power_window(wrdata, reduce):
    result = run(reduce, write(wrdata), "--window-ns", "4000")
    assert result.code == 2 and "shorter than the" in result.err


# operating point file

@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("in1 0.55\nout1 0.6\nin2 0.58\nout2 0.62\nsupply_current 0.01\n", "no value for vbp"),
    ("in1 0.55\nout1 0.6\nin2 abc\nout2 0.62\nvbp 0.45\nsupply_current 0.01\n", "line 3: 'abc' is not a number"),
    ("in1 0.55 0.1\n", "line 1: expected 'name value'"),
    ("in1 0.55\nin1 0.56\n", "line 2: in1 given twice"),
    ("in1 0.55\nout1 0.6\nin2 0.58\nout2 0.62\nvbp 0.45\nsupply_current 0\n", "supply_current is not positive"),
])
def test_garbled_operating_point(wrdata, reduce, text, message):
    startup, op = write(wrdata)
    op.write_text(text)
    result = run(reduce, (startup, op))
    assert result.code == 2 and message in result.err and result.out == ""


def test_operating_point_with_equals(wrdata, reduce):
    startup, op = write(wrdata)
    op.write_text("".join(f"{name} = {value}\n" for name, value in dict(FINALS, supply_current=CURRENT).items()))
    assert run(reduce, (startup, op)).figures["state_error_mv"] == pytest.approx(0, abs=1e-3)
