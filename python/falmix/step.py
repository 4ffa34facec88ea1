"""Step response of a level under a fast ripple."""

import numpy as np

from .records import RecordError


def period_average(time, value, period):
    """Moving average over one ripple period, on the record's own uniform time grid."""
    steps = np.diff(time)
    if not np.allclose(steps, steps[0], rtol=1e-3, atol=0):
        raise RecordError("time grid is not uniform; linearize the record first")
    count = int(round(period / steps[0]))
    if count < 4 or abs(count * steps[0] - period) > 0.01 * period:
        raise RecordError(f"a period of {period:g} s is not a whole number of {steps[0]:g} s steps")
    averaged = np.convolve(value, np.ones(count) / count, mode="valid")
    return time[:len(averaged)] + (count - 1) * steps[0] / 2, averaged


def _mean(time, value, window):
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if not inside.any() or time[0] > start or time[-1] < stop:
        raise RecordError(f"the record does not cover {start:g} to {stop:g} s")
    return float(np.mean(value[inside]))


def step_response(time, value, edge, before, after, period, expected, band=0.02):
    """Overshoot in percent of the step and settling time in seconds of a step at edge.

    before and after are (start, stop) windows of the initial and final levels, and after must
    end before the next edge. The level settles when it stays within band of the step about the
    final level. expected is the step that the stimulus should give; a measured step of the
    other sign or off by more than a factor of two is refused.
    """
    smooth_time, smooth = period_average(time, value, period)
    initial = _mean(smooth_time, smooth, before)
    final = _mean(smooth_time, smooth, after)
    step = final - initial
    if step * expected <= 0 or not 0.5 < step / expected < 2:
        raise RecordError(f"step of {step:.4g} where {expected:.4g} was expected")

    # Overshoot beyond the final level, and the last time outside the band
    inside = (smooth_time >= edge) & (smooth_time <= after[1])
    excess = (smooth[inside] - final) * np.sign(step)
    overshoot_pct = max(0.0, float(np.max(excess)) / abs(step) * 100)
    outside = np.abs(smooth[inside] - final) > band * abs(step)
    settle_s = float(smooth_time[inside][outside][-1] - edge) if outside.any() else 0.0
    return overshoot_pct, settle_s
