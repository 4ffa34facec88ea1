"""IM2 trim code search."""

import cmath
import math

import numpy as np

from .fit import FitError

# Codes of the three model runs that the affine fit starts from
SEARCH_CODES = (7, 15, 23)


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


def least_of_sweep(magnitudes):
    """Code of the least IM2 magnitude over a sweep of all 32 codes, the lower code on a tie.

    magnitudes holds one measured |IM2| a code, in code order from 0 to 31.
    """
    values = list(magnitudes)
    if len(values) != 32:
        raise FitError(f"{len(values)} magnitudes where the sweep has 32 codes")
    for code, magnitude in enumerate(values):
        if isinstance(magnitude, (bool, complex, str)) or not isinstance(magnitude, (int, float, np.floating, np.integer)):
            raise FitError(f"code {code}: magnitude {magnitude!r} is not a number")
        if not (math.isfinite(magnitude) and magnitude >= 0):
            raise FitError(f"code {code}: magnitude {magnitude} is not a finite level")
    return min(range(32), key=lambda code: values[code])


def search(run_at, codes=SEARCH_CODES):
    """Code of least IM2: an affine fit over codes, then the predicted code and its neighbours run.

    run_at(code) returns a dict with the complex "im2_phasor" of one model run and is called once
    a code. Returns the runs by code, the fit and the predicted and chosen codes.
    """
    runs = {}

    def at(code):
        if code not in runs:
            runs[code] = run_at(code)
        return runs[code]

    alpha, beta, residual = fit_affine(list(codes), [at(code)["im2_phasor"] for code in codes])
    predicted = best_code(alpha, beta)
    chosen = pick_least({code: abs(at(code)["im2_phasor"]) for code in neighbours(predicted)})
    return dict(runs=runs, alpha=alpha, beta=beta, residual=residual, predicted=predicted, chosen=chosen)


def choose(run_at):
    """Trim code of least model IM2 over every code, with the runs and the affine fit about it.

    run_at(code) returns a dict with the complex "im2_phasor" of one model run. The fit takes the
    chosen code and its neighbours, because the shunt trim's step shrinks towards the top codes.
    """
    runs = {code: run_at(code) for code in range(32)}
    chosen = least_of_sweep([abs(runs[code]["im2_phasor"]) for code in range(32)])
    near = neighbours(chosen)
    if len(near) < 3:
        near = [chosen - 2, chosen - 1, chosen] if chosen == 31 else [chosen, chosen + 1, chosen + 2]
    alpha, beta, residual = fit_affine(near, [runs[code]["im2_phasor"] for code in near])
    return dict(runs=runs, alpha=alpha, beta=beta, residual=residual, predicted=chosen, chosen=chosen)


def continuous_null(alpha, beta):
    """Real code c of least |alpha + beta c|, unrounded and unclipped."""
    alpha, beta = complex(alpha), complex(beta)
    if not (cmath.isfinite(alpha) and cmath.isfinite(beta)):
        raise FitError("alpha or beta is not finite")
    if beta == 0:
        raise FitError("beta is zero, so IM2 does not move with the code")
    return float(-(alpha * beta.conjugate()).real / abs(beta) ** 2)
