import numpy as np
import pytest

TIME = 1e-9 * np.arange(3001)
VDD = 1.2
RUNNING = {"in1": 0.65, "out1": 0.66, "in2": 0.71, "out2": 0.72}
RISE_NS, FALL_NS = 20, 1520


def pin(edges=(RISE_NS, FALL_NS)):
    """low_gain rising then falling, each edge 2 ns long, so it crosses vdd/2 1 ns after it starts."""
    level = np.zeros(len(TIME))
    for index, start in enumerate(edges):
        ramp = VDD * np.clip((TIME - 1e-9 * start) / 2e-9, 0, 1)
        level = np.where(TIME >= 1e-9 * start, ramp if index % 2 == 0 else VDD - ramp, level)
    return level


def kick(name, start_ns, settle_ns, depth=0.3):
    """A deviation that falls linearly to 10 mV settle_ns after start_ns."""
    span = 1e-9 * settle_ns * depth / (depth - 0.01)
    deviation = depth * np.clip(1 - (TIME - 1e-9 * start_ns) / span, 0, 1) * (TIME >= 1e-9 * start_ns)
    return deviation


def write(wrdata, tmp_path, to_low_ns=40, to_high_ns=170, late_node="in2", edges=(RISE_NS, FALL_NS), op=None):
    columns = {"low_gain_pin": pin(edges)}
    for name, value in RUNNING.items():
        wave = np.full(len(TIME), value)
        if name == late_node:
            wave = wave + kick(name, RISE_NS + 1, to_low_ns) - kick(name, FALL_NS + 1, to_high_ns)
        columns[name] = wave
    data = wrdata("mode.dat", "time", TIME, columns)
    op_path = tmp_path / "op.dat"
    op_values = {"supply_current": 11e-3, **RUNNING} if op is None else op
    op_path.write_text("".join(f"{name} {value}\n" for name, value in op_values.items()))
    return data, op_path


def test_known_settling(wrdata, reduce, tmp_path):
    result = reduce("mode_change", *write(wrdata, tmp_path), "--vdd", VDD)
    assert result.code == 0, result.err
    assert result.figures["to_low_ns"] == pytest.approx(40, abs=1.5)
    assert result.figures["to_high_ns"] == pytest.approx(170, abs=1.5)


def test_each_edge_has_its_own_figure(wrdata, reduce, tmp_path):
    result = reduce("mode_change", *write(wrdata, tmp_path, to_low_ns=300, to_high_ns=20, late_node="out1"),
                    "--vdd", VDD)
    assert result.figures["to_low_ns"] == pytest.approx(300, abs=1.5)
    assert result.figures["to_high_ns"] == pytest.approx(20, abs=1.5)


def test_band_is_10_mv(wrdata, reduce, tmp_path):
    shifted = {"supply_current": 11e-3, **RUNNING, "out2": RUNNING["out2"] + 0.011}
    result = reduce("mode_change", *write(wrdata, tmp_path, op=shifted), "--vdd", VDD)
    assert result.code == 2 and "out2" in result.err
    shifted["out2"] = RUNNING["out2"] + 0.009
    assert reduce("mode_change", *write(wrdata, tmp_path, op=shifted), "--vdd", VDD).code == 0


def test_edges_in_the_wrong_order_fail(wrdata, reduce, tmp_path):
    data, op = write(wrdata, tmp_path, edges=(RISE_NS,))
    result = reduce("mode_change", data, op, "--vdd", VDD)
    assert result.code == 2 and "should rise and fall" in result.err


def test_missing_node_in_op_fails(wrdata, reduce, tmp_path):
    op = {"supply_current": 11e-3, "in1": 0.65, "out1": 0.66, "in2": 0.71}
    result = reduce("mode_change", *write(wrdata, tmp_path, op=op), "--vdd", VDD)
    assert result.code == 2 and "out2" in result.err
