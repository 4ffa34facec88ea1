"""Trim code search against known IM2 phasors."""

import numpy as np
import pytest

import make_cases
from falmix.fit import FitError
from falmix.records import read_record
from falmix.trim import best_code, fit_affine, neighbours, pick_least, search

BETA = (0.6 + 0.8j) * 1e-5


def test_affine_from_record(fit_cases):
    codes, real, imaginary = read_record(fit_cases / "trim.dat", ["code", "im2_re", "im2_im"], min_rows=3)
    alpha, beta, residual = fit_affine(codes, real + 1j * imaginary)
    assert alpha == pytest.approx(make_cases.TRIM["alpha"], rel=1e-6)
    assert beta == pytest.approx(make_cases.TRIM["beta"], rel=1e-6)
    assert residual < 1e-9
    assert best_code(alpha, beta) == 13


def test_affine_reports_a_bent_sweep():
    codes = np.array([0, 8, 16, 24, 31])
    phasors = BETA * (codes - 16) + 0.5 * BETA * (codes - 16) ** 2 / 16
    assert fit_affine(codes, phasors)[2] > 0.1


@pytest.mark.parametrize("codes, phasors, message", [
    ([0, 31], [1e-5, -1e-5], "at least 3"),
    ([0, 0, 31], [1e-5, 1e-5, -1e-5], "at least 3"),
    ([0, 16, 31], [1e-5, -1e-5], "phasors for"),
    ([0, 16, 31], [1e-5, np.nan, -1e-5], "not finite"),
])
def test_affine_refuses_bad_sweeps(codes, phasors, message):
    with pytest.raises(FitError, match=message):
        fit_affine(codes, phasors)


@pytest.mark.parametrize("null, expected", [(5.3, 5), (26.7, 27), (13.5, 13), (-4.0, 0), (40.0, 31)])
@pytest.mark.parametrize("sign", [1, -1])
def test_best_code_on_either_side_of_balance(null, expected, sign):
    beta = sign * BETA
    assert best_code(-null * beta, beta) == expected


def test_neighbours_stay_in_range():
    assert neighbours(13) == [12, 13, 14]
    assert neighbours(0) == [0, 1]
    assert neighbours(31) == [30, 31]
    with pytest.raises(FitError, match="outside"):
        neighbours(32)


@pytest.mark.parametrize("magnitudes, expected", [
    ({12: 1e-6, 13: 2e-6, 14: 3e-6}, 12),
    ({12: 3e-6, 13: 2e-6, 14: 1e-6}, 14),
    ({14: 1e-6, 13: 2e-6, 12: 1e-6}, 12),
])
def test_pick_least_in_either_order(magnitudes, expected):
    assert pick_least(magnitudes) == expected


def test_pick_least_refuses_bad_magnitudes():
    with pytest.raises(FitError, match="no confirmed"):
        pick_least({})
    with pytest.raises(FitError, match="not a finite"):
        pick_least({3: float("nan"), 4: 1e-6})


@pytest.mark.parametrize("null", [4.4, 13.4, 26.6])
def test_search_confirms_the_predicted_code(null):
    # Affine IM2 with a small bow, so the confirmation among the neighbours decides
    calls = []

    def run_at(code):
        calls.append(code)
        return dict(im2_phasor=BETA * (code - null) + 2e-8 * (code - 15) ** 2)

    result = search(run_at)
    assert result["chosen"] == min(range(32), key=lambda code: abs(run_at(code)["im2_phasor"]))
    assert len(set(calls[:len(result["runs"])])) == len(result["runs"])
    assert set(result["runs"]) == {7, 15, 23} | set(neighbours(result["predicted"]))
