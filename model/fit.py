import warnings

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

# the model's time unit is 1/W0
W0 = 2 * np.pi * 1e9
SECTIONS = 8


class FitError(Exception):
    pass


class Rational:
    """Responses sharing one set of stable poles, in units of W0."""

    def __init__(self, poles, residues, constants):
        self.poles = np.asarray(poles, dtype=complex)
        self.residues = np.asarray(residues, dtype=complex)
        self.constants = np.asarray(constants, dtype=float)

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)[None, :] / W0
        result = np.repeat(self.constants[:, None], s.shape[1], axis=1).astype(complex)
        for pole, residue in zip(self.poles, self.residues.T):
            result += residue[:, None] / (s - pole)
            if pole.imag != 0:
                result += np.conj(residue)[:, None] / (s - np.conj(pole))
        return result


def vector_fit(frequency, responses, pairs=SECTIONS):
    """Fit every response with one set of poles, from `pairs` starting complex pairs."""
    responses = np.asarray(responses, dtype=complex)
    if not np.all(np.isfinite(responses)):
        raise FitError("a response to fit is not finite")

    # scikit-rf fits the entries of a square matrix
    size = int(np.ceil(np.sqrt(len(responses))))
    matrix = np.zeros((len(frequency), size, size), dtype=complex)
    for index, values in enumerate(responses):
        matrix[:, index // size, index % size] = values
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=50)
    fitter = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=0, n_poles_cmplx=pairs, init_pole_spacing="lin",
                          parameter_type="s", fit_constant=True, fit_proportional=False, enforce_dc=False)
    if np.any(fitter.poles.real >= 0):
        raise FitError("vector fitting left a pole in the right half-plane")

    poles = fitter.poles / W0
    residues = fitter.residues[:len(responses)] / W0
    return Rational(poles, residues, fitter.constant_coeff[:len(responses)].real)


def sections(rational):
    """Second-order sections (S, P, numerators per response) of (n0 + n1 s) / (s^2 - S s + P)."""
    result = []
    real = [index for index, pole in enumerate(rational.poles) if pole.imag == 0]
    for index, pole in enumerate(rational.poles):
        if pole.imag == 0:
            continue
        residue = rational.residues[:, index]
        numerators = [(-2 * (r * np.conj(pole)).real, 2 * r.real) for r in residue]
        result.append((2 * pole.real, abs(pole) ** 2, numerators))

    # real poles two at a time, a lone one over a cancelled partner at twice its value
    while real:
        first = real.pop(0)
        p1, r1 = rational.poles[first].real, rational.residues[:, first].real
        if real:
            second = real.pop(0)
            p2, r2 = rational.poles[second].real, rational.residues[:, second].real
        else:
            p2, r2 = 2 * p1, np.zeros_like(r1)
        numerators = [(-(a * p2 + b * p1), a + b) for a, b in zip(r1, r2)]
        result.append((p1 + p2, p1 * p2, numerators))
    if len(result) > SECTIONS:
        raise FitError(f"the fit needs {len(result)} sections, the model has {SECTIONS}")
    return result


def section_response(parts, constants, frequency):
    """Evaluate second-order sections, as the model does."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float) / W0
    result = np.array([np.full(s.shape, constant, dtype=complex) for constant in constants])
    for total, product, numerators in parts:
        denominator = s ** 2 - total * s + product
        for index, (n0, n1) in enumerate(numerators):
            result[index] += (n0 + n1 * s) / denominator
    return result


def compression_slope(amplitude, gain):
    """k of gain = g0 (1 - k A^2 - m A^4), from complex gains at the input amplitudes A."""
    amplitude, gain = np.asarray(amplitude, dtype=float), np.asarray(gain, dtype=complex)
    if len(amplitude) < 3:
        raise FitError("a compression slope needs at least three steps")
    basis = np.column_stack([np.ones_like(amplitude), -amplitude ** 2, -amplitude ** 4])
    solution, *_ = np.linalg.lstsq(basis.astype(complex), gain, rcond=None)
    return solution[1] / solution[0]


def cubic_coefficients(slopes, drives, weights):
    """a3 of each drive from the compression slope k of each band.

    In band b, k = 3/4 sum over drives of a3 |H|^2 w, with H the drive per volt at rfin
    and w the drive's share of the output.
    """
    rows, values = [], []
    for slope, drive, weight in zip(slopes, drives, weights):
        row = 0.75 * np.abs(np.asarray(drive)) ** 2 * np.asarray(weight)
        rows += [row.real, row.imag]
        values += [slope.real, slope.imag]
    matrix = np.array(rows)
    if np.linalg.cond(matrix) > 1e3:
        raise FitError(f"the bands cannot separate the drives (condition {np.linalg.cond(matrix):.3g})")
    solution, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    return solution
