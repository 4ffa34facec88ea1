"""Model parameters from the block records."""

import math

import numpy as np

from .fit import (fit_load, fit_one_pole, fit_square, fit_switch_pairs, fit_transconductance,
                  switching_fundamental, twotone_response)
from .records import RecordError, read_record
from .tones import tone_phasors

# Fitting tones: RF 2.05 and 2.06 GHz, LO 2.0 GHz, a 100 ns window after 150 ns
RF1, RF2, LO = 2.05e9, 2.06e9, 2.0e9
TONES_START, TONES_LENGTH = 150e-9, 100e-9
POINTS = 1 << 15

# IF sweep: 10 ns segments after 30 ns, read over their last 5 ns
SWEEP_LEVELS = [round(-0.42 + 0.06 * k, 2) for k in range(15)]
SWEEP_COMMON = [0.02, -0.02]
SEGMENT, FIRST = 10e-9, 30e-9


def read_tones(path):
    """Side amplitude, downconverted fundamental, IM3, IM2 and LO levels of one tone run."""
    time, diff, total, rfd, lo_pins, lo_gates = read_record(
        path, ["time", "drawn_diff", "drawn_sum", "rfd", "lo_pins", "lo_gates"])

    # Side amplitude of each tone at the RF pins
    rf = np.abs(tone_phasors(time, rfd, TONES_START, TONES_LENGTH, [RF1, RF2], POINTS))
    if abs(rf[0] - rf[1]) > 0.05 * rf.mean():
        raise RecordError(f"{path}: tones differ at the pins ({rf[0]:.4g}, {rf[1]:.4g} V)")
    side = rf.mean() / 2

    # Products at the IF: 50 and 60 MHz, IM3 at 40 and 70 MHz, IM2 at 10 MHz
    if1, if2 = RF1 - LO, RF2 - LO
    phasors = tone_phasors(time, diff, TONES_START, TONES_LENGTH,
                           [if1, if2, 2 * if1 - if2, 2 * if2 - if1], POINTS)
    fundamental, im3 = twotone_response(phasors)
    im2_sum, = tone_phasors(time, total, TONES_START, TONES_LENGTH, [if2 - if1], POINTS)
    im2_diff, = tone_phasors(time, diff, TONES_START, TONES_LENGTH, [if2 - if1], POINTS)

    lo_pin, = np.abs(tone_phasors(time, lo_pins, TONES_START, TONES_LENGTH, [LO], POINTS))
    lo_gate, = np.abs(tone_phasors(time, lo_gates, TONES_START, TONES_LENGTH, [LO], POINTS))
    return dict(side=side, rf_pin=rf.mean(), fundamental=fundamental, im3=im3, im2=abs(im2_sum),
                im2_sum=im2_sum, im2_diff=im2_diff, lo_pin=lo_pin, lo_gate=lo_gate)


def transconductance(runs, vsw):
    """Model a1, a2, a3, a5 from tone runs, referred through the switching's conversion."""
    side = np.array([run["side"] for run in runs])
    a1, a3, a5 = fit_transconductance(side, [run["fundamental"] for run in runs],
                                      [run["im3"] for run in runs])
    a2 = fit_square(side, [run["im2"] for run in runs])

    # The differential IF current is s1 times the side current
    lo_gate = float(np.mean([run["lo_gate"] for run in runs]))
    s1 = switching_fundamental(lo_gate, vsw)
    return dict(a1=a1 / s1, a2=a2, a3=a3 / s1, a5=a5 / s1), lo_gate


def leakage(runs):
    """Share of the common-mode IM2 current that leaves the quad as a differential current.

    Weighted by the common-mode current, so the largest tones count most. Its real part sets the
    difference of the pair offsets, because the IF pins are held and the load takes no part.
    """
    sums = np.array([run["im2_sum"] for run in runs])
    diffs = np.array([run["im2_diff"] for run in runs])
    if not np.all(np.abs(sums) > 0):
        raise RecordError("no common-mode IM2 current in the tone runs")
    return complex(np.sum(diffs * np.conj(sums)) / np.sum(np.abs(sums) ** 2))


def pair_offsets(mean_offset, leak, lo_gate, vsw):
    """Pair offsets about the DC fit's mean offset that give the measured leakage.

    The model's differential output from a common-mode current i_c a side is
    i_c mean(s_p - s_n), so leak = mean(s_p - s_n) / 2, about -(vos_p - vos_n) mean(sech^2) / (2 vsw).
    """
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    slope = np.mean(1 / np.cosh(lo_gate * np.cos(theta) / vsw) ** 2)
    difference = -2 * leak.real * vsw / slope
    return mean_offset + difference / 2, mean_offset - difference / 2


def swing(reference, offsets):
    """Coefficient h2 of a conversion scaled by 1 + h2 v^2, and the fit's relative rms residual.

    reference is a tone run with the IF pins at their common mode, offsets a list of (v, run) with
    each pin held v away from it, the IFP pin above and the IFN pin below, at the same RF level.
    """
    if not offsets:
        raise RecordError("no tone run with the pins held apart")
    base = reference["fundamental"]
    if not (math.isfinite(base) and base > 0):
        raise RecordError(f"reference fundamental {base} is not a positive level")
    squares, changes = [], []
    for offset, run in offsets:
        ratio = run["fundamental"] / base
        if not (math.isfinite(offset) and offset != 0 and math.isfinite(ratio) and ratio > 0):
            raise RecordError(f"swing run at {offset} V: fundamental ratio {ratio}")
        squares.append(offset ** 2)
        changes.append(ratio - 1)
    squares, changes = np.array(squares), np.array(changes)
    h2 = float(np.dot(squares, changes) / np.dot(squares, squares))
    size = float(np.sqrt(np.mean(changes ** 2)))
    residual = float(np.sqrt(np.mean((changes - h2 * squares) ** 2))) / size if size > 0 else 0.0
    return h2, residual


def read_sweep(path):
    """Mean pin currents over each IF sweep segment."""
    time, drawn_p, drawn_n = read_record(path, ["time", "drawn_p", "drawn_n"])
    means = []
    for index in range(len(SWEEP_LEVELS) + len(SWEEP_COMMON)):
        stop = FIRST + (index + 1) * SEGMENT
        inside = (time >= stop - SEGMENT / 2) & (time <= stop)
        if np.count_nonzero(inside) < 20:
            raise RecordError(f"{path}: segment {index} has {np.count_nonzero(inside)} samples")
        span = time[inside]
        means.append((np.trapezoid(drawn_p[inside], span) / (span[-1] - span[0]),
                      np.trapezoid(drawn_n[inside], span) / (span[-1] - span[0])))
    return np.array(means)


def load(path):
    """Per-pin polynomial without R_D, R_D, and the fitted range."""
    means = read_sweep(path)
    levels = np.array(SWEEP_LEVELS)
    differential = means[:len(levels)]
    common = means[len(levels):]

    # Common-mode steps give the pin conductance without R_D
    g_common = ((common[0] - common[1]).sum() / 2) / (SWEEP_COMMON[0] - SWEEP_COMMON[1])
    v_pin = np.concatenate([levels / 2, -levels / 2])
    i_pin = np.concatenate([differential[:, 0], differential[:, 1]])
    coefficients, (low, high) = fit_load(v_pin, i_pin)
    g_differential = coefficients[1]
    if g_differential <= g_common:
        raise RecordError(f"{path}: differential conductance {g_differential:.4g} S is not above "
                          f"the common-mode {g_common:.4g} S, so R_D cannot be split off")
    r_d = 2 / (g_differential - g_common)
    b = dict(b1=g_common, b2=coefficients[2], b3=coefficients[3], b4=coefficients[4],
             b5=coefficients[5])
    return b, r_d, (low, high)


def switch_pairs(path, load_current):
    """Offsets and width of the switching pairs from the three gate sweeps."""
    columns = ["diff1", "sum1", "diff2", "sum2", "diff3", "sum3"]
    gate, *values = read_record(path, ["v-sweep"] + columns)
    sweeps = []
    for index in range(3):
        diff, total = values[2 * index], values[2 * index + 1]
        sweeps.append((gate, diff, total + load_current))
    return fit_switch_pairs(sweeps)


def loop(path):
    """DC gain and pole of the common-mode loop."""
    frequency, real, imaginary = read_record(path, ["frequency", "loop_re", "loop_im"])
    return fit_one_pole(frequency, real + 1j * imaginary)


def shares(text):
    """Share of the IFP side's PMOS transconductance at every code, from the shares deck's log."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["share_code"]:
            if len(fields) != 4:
                raise RecordError(f"garbled share line: {line}")
            code, g_p, g_n = int(fields[1]), float(fields[2]), float(fields[3])
            if not (math.isfinite(g_p) and math.isfinite(g_n)) or g_p * g_n <= 0:
                raise RecordError(f"share line with unusable conductances: {line}")
            found[code] = g_p / (g_p + g_n)
    if sorted(found) != list(range(32)):
        raise RecordError(f"share lines for {len(found)} of the 32 codes")
    return found
