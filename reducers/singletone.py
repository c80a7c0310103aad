import argparse
import math
import sys

import numpy as np

from reducers.cli import figure, input_paths, run
from reducers.table import ReducerError, read_table
from reducers.twotone import band_name

LOAD_OHM = 50.0


def source_amplitude(tone_dbm):
    """Open-circuit peak amplitude of a tone of this available power from 50 ohm."""
    return 2 * math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (tone_dbm / 10))


def read_steps(path):
    """Return the frequency and, per step, the window start, stop and available power."""
    table = read_table(path, "start")
    start, stop = table.scale, table.real("stop")
    tone_dbm, frequency = table.real("tone_dbm"), table.real("frequency")
    if np.any(frequency != frequency[0]) or frequency[0] <= 0:
        raise ReducerError(f"{path}: expected one positive frequency for every step")
    if np.any(stop <= start) or np.any(start[1:] < stop[:-1]):
        raise ReducerError(f"{path}: windows overlap or end before they start")
    if np.any(np.diff(tone_dbm) <= 0):
        raise ReducerError(f"{path}: tone_dbm does not rise from step to step")
    periods = (stop - start) * frequency[0]
    if np.any(np.abs(periods - np.round(periods)) > 1e-4) or np.any(np.round(periods) < 1):
        raise ReducerError(f"{path}: a window is not a whole number of periods")
    return frequency[0], start, stop, tone_dbm


def phasors(path, steps_path, names):
    """Complex amplitude of each named waveform at the tone, one per step."""
    frequency, start, stop, tone_dbm = read_steps(steps_path)
    table = read_table(path, "time")
    time = table.scale
    waves = [table.real(name) for name in names]
    if len(time) < 2:
        raise ReducerError(f"{path}: a single time point")

    # the mean step, because wrdata rounds every time point
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.any(np.abs(np.diff(time) - step) > 1e-3 * step):
        raise ReducerError(f"{path}: time is not uniformly sampled")

    result = np.empty((len(names), len(start)), dtype=complex)
    for index, (first_time, last_time) in enumerate(zip(start, stop)):
        count = (last_time - first_time) / step
        if abs(count - round(count)) > 1e-3:
            raise ReducerError(f"{path}: window {first_time:g} to {last_time:g} s is not a whole number of steps")
        first = int(np.searchsorted(time, first_time - 1e-3 * step))
        count = int(round(count))
        if first + count > len(time) or abs(time[first] - first_time) > 1e-3 * step:
            raise ReducerError(f"{path}: covers {time[0]:g} to {time[-1]:g} s, "
                               f"window is {first_time:g} to {last_time:g} s")
        rotation = np.exp(-2j * np.pi * frequency * time[first:first + count])
        for wave_index, wave in enumerate(waves):
            result[wave_index, index] = 2 * np.mean(wave[first:first + count] * rotation)
    return frequency, tone_dbm, result


def compression_point(tone_dbm, gain_db, drop_db=1.0):
    """Available input power where the gain has fallen drop_db below that of the lowest step."""
    tone_dbm, gain_db = np.asarray(tone_dbm, dtype=float), np.asarray(gain_db, dtype=float)
    if len(tone_dbm) < 2:
        raise ReducerError("a compression curve needs at least two steps")
    drop = gain_db[0] - gain_db
    beyond = np.nonzero(drop >= drop_db)[0]
    if len(beyond) == 0:
        raise ReducerError(f"gain falls {drop.max():.3f} dB up to {tone_dbm[-1]:g} dBm, "
                           f"never {drop_db:g} dB")
    index = beyond[0]
    if index == 0:
        raise ReducerError("the lowest step is already compressed")

    # linear in dB between the bracketing steps
    fraction = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return tone_dbm[index - 1] + fraction * (tone_dbm[index] - tone_dbm[index - 1])


def step_gains(path, steps_path):
    """The tone's frequency, and per step the available power and the gain in dB."""
    frequency, tone_dbm, (v_out, v_source) = phasors(path, steps_path, ["v_out", "v_source"])
    expected = np.array([source_amplitude(level) for level in tone_dbm])
    mismatch = np.abs(np.abs(v_source) / expected - 1)
    if np.any(mismatch > 0.02):
        step = int(np.argmax(mismatch))
        raise ReducerError(f"{path}: v_source at step {step + 1} is {abs(v_source[step]):.4g} V, "
                           f"{tone_dbm[step]:g} dBm needs {expected[step]:.4g} V")
    if np.any(v_out == 0):
        raise ReducerError(f"{path}: v_out has no tone at {frequency / 1e9:g} GHz")

    return frequency, tone_dbm, 20 * np.log10(2 * np.abs(v_out) / np.abs(v_source))


def reduce(path, steps_path):
    frequency, tone_dbm, gain_db = step_gains(path, steps_path)
    p1db = compression_point(tone_dbm, gain_db)
    name = band_name(frequency, frequency)
    output = p1db + np.interp(p1db, tone_dbm, gain_db)
    return [figure(path, f"p1db_{name}_dbm", p1db),
            figure(path, f"op1db_{name}_dbm", output),
            figure(path, f"gain_{name}_db", gain_db[0])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reducers.singletone", description="1 dB compression from a stepped single tone")
    parser.add_argument("files", nargs="*", metavar="FILE", help="singletone.dat steps.dat")
    return run("reducers.singletone", parser,
               lambda arguments: reduce(*input_paths(arguments.files, ["singletone.dat", "steps.dat"])),
               argv)


if __name__ == "__main__":
    sys.exit(main())
