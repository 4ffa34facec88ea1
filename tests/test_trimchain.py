"""Trim chain from synthetic switching pairs to the chosen code."""

import numpy as np
import pytest

from falmix import model
from falmix.tones import tone_phasors
from falmix.trim import choose, continuous_null

# Synthetic mixer: tanh pairs under 0.64 V of LO over 0.33 V, 20 uA of common-mode IM2 a side
LO_GATE, VSW = 0.64, 0.33
COMMON, CORRECTION, IMPEDANCE = 2e-5, -2e-5, 450.0
IM2_HZ, START, LENGTH = 400e3, 0.3e-6, 2.5e-6

# Shares rise with the code, with a small step at the carry into bit 3
SHARES = {code: 0.5 + 4.8e-4 * (code - 15) + (2e-5 if code >= 8 else 0.0) for code in range(32)}
PER_SHARE = -0.7


def im2_phasor(vos_p, vos_n, share, share_ref, per_share):
    """IM2 phasor at the IF pins, read from a record as the benches read it."""
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    moved = per_share * (share - share_ref)
    s_p = np.tanh((LO_GATE * np.cos(theta) - vos_p - moved / 2) / VSW)
    s_n = np.tanh((LO_GATE * np.cos(theta) - vos_n + moved / 2) / VSW)
    differential = COMMON * np.mean(s_p - s_n) + (2 * share - 1) * CORRECTION

    # Write the IM2 at a fixed phase into a record and read it back
    time = np.arange(0, START + LENGTH + 0.05e-6, 1e-9)
    ifd = IMPEDANCE * differential * np.cos(2 * np.pi * IM2_HZ * (time - START) + 0.72)
    phasor, = tone_phasors(time, ifd, START, LENGTH, [IM2_HZ], points=1 << 14)
    return complex(phasor)


def least_code(vos_p, vos_n, per_share):
    return min(range(32), key=lambda code: abs(im2_phasor(vos_p, vos_n, SHARES[code], SHARES[15], per_share)))


def fitted_offsets(vos_p, vos_n, swap=1):
    """Pair offsets and their change per share, fitted to the truth at the two fit codes."""
    mean = (vos_p + vos_n) / 2
    codes = model.TRIM_FIT_CODES
    transistor = {code: im2_phasor(vos_p, vos_n, SHARES[code], SHARES[15], PER_SHARE) for code in codes}

    # The model side may carry a swapped leakage sign, as a broken deck or fit would
    def model_im2(difference, code):
        return im2_phasor(mean + swap * difference / 2, mean - swap * difference / 2, SHARES[code], SHARES[15], 0)

    zero = {code: model_im2(0.0, code) for code in codes}
    probe = {code: model_im2(model.OFFSET_PROBE, code) for code in codes}
    shifts = {code: SHARES[code] - SHARES[15] for code in codes}
    return model.solve_leakage(transistor, zero, probe, model.OFFSET_PROBE, shifts)


@pytest.mark.parametrize("vos_p, vos_n", [(-2e-3, 1e-3), (1e-3, -2e-3), (-1e-3, 0.5e-3), (-0.5e-3, -2e-3)])
def test_chain_lands_on_the_known_null(vos_p, vos_n):
    print(f"pair offsets {vos_p * 1e3:+.1f} and {vos_n * 1e3:+.1f} mV")
    difference, per_share, residual = fitted_offsets(vos_p, vos_n)
    assert difference == pytest.approx(vos_p - vos_n, abs=2e-5)
    assert per_share == pytest.approx(PER_SHARE, rel=0.02)
    assert residual < 0.01

    # Choose the code on the fitted stand-in and compare with the truth's least code
    mean = (vos_p + vos_n) / 2
    fitted_p, fitted_n = mean + difference / 2, mean - difference / 2

    def run_at(code):
        return dict(im2_phasor=im2_phasor(fitted_p, fitted_n, SHARES[code], SHARES[15], per_share))

    result = choose(run_at)
    expected = least_code(vos_p, vos_n, PER_SHARE)
    assert result["chosen"] == expected
    assert abs(continuous_null(result["alpha"], result["beta"]) - expected) < 0.7


def test_nulls_fall_on_both_sides_of_balance():
    low = least_code(-2e-3, 1e-3, PER_SHARE)
    high = least_code(1e-3, -2e-3, PER_SHARE)
    print(f"nulls at codes {low} and {high}")
    assert low < 15 < high or high < 15 < low


@pytest.mark.parametrize("vos_p, vos_n", [(-2e-3, 1e-3), (1e-3, -2e-3)])
def test_swapped_leakage_sign_misses_the_null(vos_p, vos_n):
    difference, _, _ = fitted_offsets(vos_p, vos_n, swap=-1)
    assert difference == pytest.approx(-(vos_p - vos_n), abs=2e-5)

    # The model keeps its own sign, so a fit taken through a swapped one lands on the mirror side
    mean = (vos_p + vos_n) / 2
    result = choose(lambda code: dict(im2_phasor=im2_phasor(
        mean + difference / 2, mean - difference / 2, SHARES[code], SHARES[15], PER_SHARE)))
    assert abs(result["chosen"] - least_code(vos_p, vos_n, PER_SHARE)) > 3


def test_swapped_share_split_misses_the_null():
    vos_p, vos_n = -2e-3, 1e-3
    mirrored = {code: 1 - share for code, share in SHARES.items()}
    result = choose(lambda code: dict(im2_phasor=im2_phasor(vos_p, vos_n, mirrored[code], mirrored[15], PER_SHARE)))
    assert abs(result["chosen"] - least_code(vos_p, vos_n, PER_SHARE)) > 3
