"""IM2 trim code search."""

import math

import numpy as np

from .fit import FitError


def fit_affine(codes, phasors):
    """Complex alpha and beta of P(code) = alpha + beta code, and the relative rms residual."""
    codes = np.asarray(codes, dtype=float).ravel()
    phasors = np.asarray(phasors, dtype=complex).ravel()
    if codes.size != phasors.size:
        raise FitError(f"{phasors.size} phasors for {codes.size} codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(phasors))):
        raise FitError("code or phasor is not finite")
    if np.unique(codes).size < 3:
        raise FitError(f"{np.unique(codes).size} distinct codes, at least 3 needed")

    matrix = np.column_stack([np.ones(codes.size), codes])
    (alpha, beta), *_ = np.linalg.lstsq(matrix.astype(complex), phasors, rcond=None)
    size = math.sqrt(np.mean(np.abs(phasors) ** 2))
    if size == 0:
        raise FitError("every phasor is zero")
    residual = math.sqrt(np.mean(np.abs(phasors - matrix @ np.array([alpha, beta])) ** 2)) / size
    return complex(alpha), complex(beta), residual


def best_code(alpha, beta, codes=range(32)):
    """Code of least |alpha + beta code|, the lower one on a tie."""
    codes = sorted(codes)
    if not codes:
        raise FitError("no code to choose from")
    magnitudes = np.array([abs(alpha + beta * code) for code in codes])

    # Count values within rounding of the least as ties, so a null midway between codes takes the lower
    tied = magnitudes <= magnitudes.min() * (1 + 1e-9)
    return codes[int(np.argmax(tied))]


def neighbours(code, low=0, high=31):
    """The code and the codes next to it, inside low..high."""
    if not low <= code <= high:
        raise FitError(f"code {code} outside {low}..{high}")
    return [value for value in (code - 1, code, code + 1) if low <= value <= high]


def pick_least(magnitudes):
    """Code of the least confirmed IM2 magnitude, the lower code on a tie."""
    if not magnitudes:
        raise FitError("no confirmed code")
    for code, magnitude in magnitudes.items():
        if not (math.isfinite(magnitude) and magnitude >= 0):
            raise FitError(f"code {code}: magnitude {magnitude} is not a finite level")
    return min(sorted(magnitudes), key=lambda code: magnitudes[code])


def worst_iip2(values):
    """Least of the IIP2 values."""
    values = list(values)
    if not values:
        raise FitError("no IIP2 value")
    if not all(math.isfinite(value) for value in values):
        raise FitError("IIP2 value is not finite")
    return min(values)
