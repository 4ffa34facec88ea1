"""Behavioural model fits."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    """Data that a model cannot be fitted to, or a fit that does not hold."""


class SwitchFit(NamedTuple):
    vos_p: float
    vos_n: float
    vsw: float
    residual: float


def _finite(name, values, least=1):
    values = np.asarray(values, dtype=float).ravel()
    if values.size < least:
        raise FitError(f"{name}: {values.size} points, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: value is not finite")
    return values


def _amplitudes(amplitude, others, least):
    amplitude = _finite("amplitude", amplitude, least)
    if np.any(amplitude <= 0):
        raise FitError("amplitude: must be positive")
    if np.unique(amplitude).size != amplitude.size:
        raise FitError("amplitude: repeated value")
    checked = []
    for name, values in others.items():
        values = _finite(name, values)
        if values.size != amplitude.size:
            raise FitError(f"{name}: {values.size} points for {amplitude.size} amplitudes")
        checked.append(values)
    return amplitude, checked


def twotone_series(order, cycles=(10, 11), points=256):
    """Amplitudes at f1 and at 2f1-f2 of v^order for v = cos(f1 t) + cos(f2 t)."""
    low, high = cycles
    phase = 2 * np.pi * np.arange(points) / points
    samples = (np.cos(low * phase) + np.cos(high * phase)) ** order
    bins = np.fft.rfft(samples) * 2 / points
    return bins[low].real, bins[2 * low - high].real


def twotone_response(output_phasors):
    """Fundamental and signed IM3 from the output phasors at f1, f2, 2f1-f2 and 2f2-f1.

    The fundamental is the mean magnitude of the wanted tones, so it is
    positive. Each product is projected on the phase that a memoryless
    third-order term gives it from the output tones (2 phi1 - phi2 and
    2 phi2 - phi1), so the IM3 comes out negative when the third-order term
    compresses.
    """
    first, second, low, high = (complex(value) for value in output_phasors)
    if first == 0 or second == 0:
        raise FitError("no output at a wanted tone")
    unit1, unit2 = first / abs(first), second / abs(second)
    fundamental = (abs(first) + abs(second)) / 2
    im3 = ((low * np.conj(unit1 ** 2 * np.conj(unit2))).real
           + (high * np.conj(unit2 ** 2 * np.conj(unit1))).real) / 2
    return fundamental, im3


def fit_transconductance(amplitude, fundamental, im3):
    """Coefficients (a1, a3, a5) of i = a1 v + a3 v^3 + a5 v^5 from a two-tone sweep.

    amplitude is the peak of each of two equal tones at one side (V),
    fundamental the signed output at the wanted tones and im3 the output at
    the third-order products, signed relative to the fundamental (A). a1 takes
    the sign of the fundamental.
    """
    amplitude, (fundamental, im3) = _amplitudes(
        amplitude, {"fundamental": fundamental, "im3": im3}, least=2)
    if np.any(fundamental == 0) or np.unique(np.sign(fundamental)).size > 1:
        raise FitError("fundamental: must keep one sign and never be zero")

    # Build both responses from the power series
    (_, _), (cubic_main, cubic_product), (fifth_main, fifth_product) = (
        twotone_series(order) for order in (1, 3, 5))
    zero = np.zeros_like(amplitude)
    main = np.column_stack([amplitude, cubic_main * amplitude ** 3, fifth_main * amplitude ** 5])
    product = np.column_stack([zero, cubic_product * amplitude ** 3, fifth_product * amplitude ** 5])
    matrix = np.vstack([main, product])
    target = np.concatenate([fundamental, im3 * np.sign(fundamental)])

    # Scale the columns so the solve is well conditioned
    scale = np.linalg.norm(matrix, axis=0)
    coefficients = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    return tuple(float(value) for value in coefficients)


def fit_square(amplitude, im2_sum):
    """Coefficient a2 from the common-mode f2-f1 output of both sides, 2 a2 A^2."""
    amplitude, (im2_sum,) = _amplitudes(amplitude, {"im2_sum": im2_sum}, least=1)
    basis = 2 * amplitude ** 2
    return float(np.dot(basis, np.abs(im2_sum)) / np.dot(basis, basis))


def switching_fundamental(amplitude, vsw, points=8192):
    """Cosine Fourier coefficient of tanh(amplitude cos(theta) / vsw)."""
    if not vsw > 0:
        raise FitError(f"vsw {vsw}: must be positive")
    amplitude = np.asarray(amplitude, dtype=float)
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    cosine = np.cos(theta)
    values = np.tanh(np.multiply.outer(amplitude, cosine) / vsw) * cosine
    result = 2 * values.mean(axis=-1)
    return float(result) if result.ndim == 0 else result


def _switch_start(sweeps):
    # Take the width and centre from the most unbalanced sweep
    spans = [np.ptp(diff) for _, diff, _ in sweeps]
    gate, diff, _ = sweeps[int(np.argmax(spans))]
    order = np.argsort(gate)
    gate, diff = gate[order], diff[order]
    step = (diff[-1] - diff[0]) / 2
    slope = np.abs(np.gradient(diff, gate))
    vsw = abs(step) / slope.max()
    centre = gate[int(np.argmax(slope))]
    currents = [(np.mean(total) + (d[np.argmax(g)] - d[np.argmin(g)]) / 2) / 2
                for g, d, total in sweeps]
    return np.array([centre, centre, vsw] + currents)


def fit_switch_pairs(sweeps, limit=0.03):
    """Offsets and switching width of the quad from DC sweeps of its gate differential.

    Each sweep is (v_gate, i_diff, i_sum), where i_diff = I(IFP) - I(IFN) drawn
    by the quad and i_sum the current of both gm sides. Offsets and width are in
    the unit of v_gate, the residual is relative to the largest |i_diff|.
    """
    data = []
    for index, sweep in enumerate(sweeps):
        try:
            gate, diff, total = sweep
        except (TypeError, ValueError) as error:
            raise FitError(f"sweep {index}: not (v_gate, i_diff, i_sum)") from error
        gate = _finite(f"sweep {index} v_gate", gate, least=8)
        diff = _finite(f"sweep {index} i_diff", diff)
        total = _finite(f"sweep {index} i_sum", total)
        if not gate.size == diff.size == total.size:
            raise FitError(f"sweep {index}: columns of unequal length")
        if gate.min() >= 0 or gate.max() <= 0:
            raise FitError(f"sweep {index}: gate sweep does not cross zero")
        data.append((gate, diff, total))
    if len(data) < 2:
        raise FitError(f"{len(data)} sweeps, at least 2 needed")
    full_scale = max(np.abs(diff).max() for _, diff, _ in data)
    if full_scale == 0:
        raise FitError("no differential current in any sweep")

    def residuals(parameters):
        vos_p, vos_n, vsw = parameters[:3]
        parts = []
        for (gate, diff, total), current in zip(data, parameters[3:]):
            other = np.mean(total) - current
            model = current * np.tanh((gate - vos_p) / vsw) - other * np.tanh((gate - vos_n) / vsw)
            parts.append((model - diff) / full_scale)
        return np.concatenate(parts)

    # Solve from a start read off the sweeps
    start = _switch_start(data)
    lower = [-np.inf, -np.inf, 1e-6 * start[2]] + [-np.inf] * len(data)
    solution = least_squares(residuals, start, bounds=(lower, np.inf), x_scale="jac",
                             xtol=1e-12, ftol=1e-12, max_nfev=2000)
    vos_p, vos_n, vsw = (float(value) for value in solution.x[:3])
    residual = float(np.sqrt(np.mean(solution.fun ** 2)))

    # Refuse a fit that does not hold
    if residual > limit:
        raise FitError(f"switch fit residual {100 * residual:.2g}% of full scale, limit {100 * limit:.2g}%")
    if vsw <= 0 or abs(vos_p) > vsw or abs(vos_n) > vsw:
        raise FitError(f"unphysical switch fit: vos_p {vos_p:.4g}, vos_n {vos_n:.4g}, vsw {vsw:.4g}")
    return SwitchFit(vos_p, vos_n, vsw, residual)


def fit_load(v_pin, i_pin, degree=5):
    """Polynomial b0..b_degree of the pin current against the pin deviation, and its range."""
    v_pin = _finite("v_pin", v_pin, least=2 * (degree + 1))
    i_pin = _finite("i_pin", i_pin)
    if i_pin.size != v_pin.size:
        raise FitError(f"i_pin: {i_pin.size} points for {v_pin.size} voltages")
    if v_pin.min() >= 0 or v_pin.max() <= 0:
        raise FitError(f"v_pin spans {v_pin.min():.4g} to {v_pin.max():.4g} V, it must cross zero")
    if np.unique(v_pin).size < degree + 1:
        raise FitError(f"v_pin: fewer than {degree + 1} distinct values")
    series = np.polynomial.Polynomial.fit(v_pin, i_pin, degree)
    coefficients = np.zeros(degree + 1)
    converted = series.convert().coef
    coefficients[:converted.size] = converted
    return coefficients, (float(v_pin.min()), float(v_pin.max()))


def fit_one_pole(frequency, loop, below=8.0, phase_limit=20.0):
    """DC gain t0 and pole fp (Hz) of t0 / (1 + j f / fp) from a complex loop gain.

    Only points below the unity-gain frequency over `below` are used, so the
    higher poles barely move the fit.
    """
    frequency = _finite("frequency", frequency, least=3)
    loop = np.asarray(loop, dtype=complex).ravel()
    if loop.size != frequency.size:
        raise FitError(f"loop: {loop.size} points for {frequency.size} frequencies")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise FitError("loop: value is not finite or is zero")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequency: must be positive and increasing")

    # Check the sign at low frequency
    phase = np.degrees(np.angle(loop[0]))
    if abs(phase) > phase_limit:
        raise FitError(f"loop phase {phase:.1f} deg at {frequency[0]:.4g} Hz, expected near 0 deg")
    if abs(loop[0]) <= 1:
        raise FitError(f"loop gain {abs(loop[0]):.3g} at {frequency[0]:.4g} Hz, no loop to fit")

    # Keep the points well below unity gain
    crossing = np.nonzero(np.abs(loop) < 1)[0]
    top = frequency[crossing[0]] / below if crossing.size else np.inf
    used = frequency <= top
    if np.count_nonzero(used) < 3:
        raise FitError(f"only {np.count_nonzero(used)} points below {top:.4g} Hz")

    # Fit 1/T = 1/t0 + j f / (t0 fp), weighted to relative error
    inverse = 1 / loop[used]
    weight = np.abs(loop[used])
    matrix = np.column_stack([np.ones(inverse.size), 1j * frequency[used]]) * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([(inverse * weight).real, (inverse * weight).imag])
    scale = np.linalg.norm(stacked, axis=0)
    constant, slope = np.linalg.lstsq(stacked / scale, target, rcond=None)[0] / scale
    if constant <= 0 or slope <= 0:
        raise FitError("loop does not fall as one pole")
    t0 = 1 / constant
    fp = constant / slope
    if frequency[used].max() < fp:
        raise FitError(f"points end at {frequency[used].max():.4g} Hz, below the pole at {fp:.4g} Hz")
    return float(t0), float(fp)


def p1db_dbm(input_dbm, gain_db, spread=0.1):
    """Input power at which the gain has fallen 1 dB from its small-signal value."""
    input_dbm = _finite("input_dbm", input_dbm, least=3)
    gain_db = _finite("gain_db", gain_db)
    if gain_db.size != input_dbm.size:
        raise FitError(f"gain_db: {gain_db.size} points for {input_dbm.size} powers")
    if np.any(np.diff(input_dbm) <= 0):
        raise FitError("input_dbm: must increase")
    if abs(gain_db[1] - gain_db[0]) > spread:
        raise FitError(f"sweep starts in compression: gain {gain_db[0]:.2f} and {gain_db[1]:.2f} dB "
                       f"at the two lowest powers")
    target = (gain_db[0] + gain_db[1]) / 2 - 1

    # Interpolate at the first crossing
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        raise FitError(f"gain never falls 1 dB up to {input_dbm[-1]:.2f} dBm")
    index = below[0]
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return float(input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1]))
