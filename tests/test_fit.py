"""Model fits against synthetic sweeps with known coefficients."""

import math

import numpy as np
import pytest

import make_cases
from falmix.fit import (FitError, fit_load, fit_one_pole, fit_square, fit_switch_pairs, fit_transconductance,
                        p1db_dbm, switching_fundamental, twotone_response, twotone_series)
from falmix.intercept import iip3_dbm
from falmix.records import RecordError, read_record
from falmix.tones import tone_amplitudes, tone_phasors

F1, F2 = make_cases.F1, make_cases.F2
START, WINDOW = 0.5e-6, make_cases.WINDOW
GM = make_cases.GM
SWITCH = make_cases.SWITCH


def level(amplitude):
    return 20 * math.log10(amplitude)


def measure_gm(folder):
    # Side amplitude, fundamental, IM3 and the summed IM2 of every two-tone record
    rows = []
    for index in range(len(make_cases.GM_AMPLITUDES)):
        time, current, side = read_record(folder / f"gm_{index}.dat", ["time", "ip", "vp"])
        amplitude = tone_amplitudes(time, side, START, WINDOW, [F1, F2]).mean()
        first, second, low, high, im2 = tone_phasors(
            time, current, START, WINDOW, [F1, F2, 2 * F1 - F2, 2 * F2 - F1, F2 - F1])
        fundamental, im3 = twotone_response([first, second, low, high])
        rows.append((amplitude, fundamental, im3, 2 * abs(im2)))
    return np.array(rows).T


@pytest.fixture(scope="module")
def gm_fit(fit_cases):
    amplitude, fundamental, im3, _ = measure_gm(fit_cases)
    return fit_transconductance(amplitude, fundamental, im3)


def test_tone_phasor_is_referred_to_the_window_start():
    time = np.linspace(0, 12e-6, 24001)
    value = 0.2 * np.cos(2 * np.pi * F1 * time + 0.3)
    phasor, = tone_phasors(time, value, START, WINDOW, [F1])
    assert abs(phasor) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.3 + 2 * np.pi * F1 * START, abs=1e-3)


def test_twotone_series_matches_the_closed_form():
    assert twotone_series(1) == pytest.approx((1.0, 0.0), abs=1e-12)
    assert twotone_series(3) == pytest.approx((9 / 4, 3 / 4))
    assert twotone_series(5) == pytest.approx((25 / 4, 25 / 8))


@pytest.mark.parametrize("sign", [1, -1])
def test_transconductance_from_closed_form_responses(sign):
    a1, a3, a5 = sign * 20e-3, sign * -40e-3, sign * 0.1
    amplitude = np.array([0.05, 0.2])
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3 + 25 / 4 * a5 * amplitude ** 5
    im3 = sign * (3 / 4 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5)
    assert fit_transconductance(amplitude, fundamental, im3) == pytest.approx((a1, a3, a5), rel=1e-9)


def test_transconductance_from_records(gm_fit):
    assert gm_fit == pytest.approx((GM["a1"], GM["a3"], GM["a5"]), rel=0.01)


def test_iip3_of_the_fitted_coefficients(gm_fit):
    # Small two tones through the fitted series, measured as a bench would
    a1, a3, a5 = gm_fit
    amplitude = 1e-3
    (_, _), (cubic_main, cubic_product), (fifth_main, fifth_product) = (twotone_series(k) for k in (1, 3, 5))
    fundamental = a1 * amplitude + cubic_main * a3 * amplitude ** 3 + fifth_main * a5 * amplitude ** 5
    im3 = abs(cubic_product * a3 * amplitude ** 3 + fifth_product * a5 * amplitude ** 5)
    measured = iip3_dbm(level(amplitude), level(amplitude), fundamental, fundamental, im3, im3)
    assert measured == pytest.approx(level(math.sqrt(4 / 3 * abs(GM["a1"] / GM["a3"]))), abs=0.1)


@pytest.mark.parametrize("amplitude, fundamental, im3, message", [
    ([0.1], [1e-3], [-1e-5], "at least 2"),
    ([0.1, 0.1], [1e-3, 1e-3], [-1e-5, -1e-5], "repeated"),
    ([0.1, -0.2], [1e-3, 2e-3], [-1e-5, -2e-5], "positive"),
    ([0.1, np.nan], [1e-3, 2e-3], [-1e-5, -2e-5], "not finite"),
    ([0.1, 0.2], [1e-3, 2e-3], [-1e-5], "points for"),
])
def test_transconductance_refuses_bad_sweeps(amplitude, fundamental, im3, message):
    with pytest.raises(FitError, match=message):
        fit_transconductance(amplitude, fundamental, im3)


def test_square_from_records(fit_cases):
    amplitude, _, _, im2_sum = measure_gm(fit_cases)
    assert fit_square(amplitude, im2_sum) == pytest.approx(GM["a2"], rel=0.01)
    assert fit_square([0.1, 0.2], [-2 * 0.05 * 0.01, 2 * 0.05 * 0.04]) == pytest.approx(0.05)


def test_switching_fundamental_limits():
    assert switching_fundamental(60.0, 0.06) == pytest.approx(4 / math.pi, rel=1e-3)
    assert switching_fundamental(1e-4, 0.06) == pytest.approx(1e-4 / 0.06, rel=1e-3)
    with pytest.raises(FitError, match="positive"):
        switching_fundamental(0.1, 0.0)


def read_switch(folder, prefix):
    return [read_record(folder / f"switch_{prefix}{kind}.dat", ["vg", "idiff", "isum"])
            for kind in ("balanced", "up", "down")]


@pytest.mark.parametrize("prefix, vos_p, vos_n", [
    ("", SWITCH["vos_p"], SWITCH["vos_n"]),
    ("swapped_", SWITCH["vos_n"], SWITCH["vos_p"]),
])
def test_switch_pairs_from_records(fit_cases, prefix, vos_p, vos_n):
    result = fit_switch_pairs(read_switch(fit_cases, prefix))
    print(f"switch fit {result}")
    assert result.vos_p == pytest.approx(vos_p, abs=0.1e-3)
    assert result.vos_n == pytest.approx(vos_n, abs=0.1e-3)
    assert result.vsw == pytest.approx(SWITCH["vsw"], rel=0.01)
    assert result.residual < 1e-3


def test_switch_pairs_refuse_a_poor_fit(fit_cases):
    sweeps = read_switch(fit_cases, "")
    gate, diff, total = sweeps[1]
    sweeps[1] = (gate, diff + 0.2 * np.abs(diff).max() * np.sin(40 * gate), total)
    with pytest.raises(FitError, match="residual"):
        fit_switch_pairs(sweeps)
    with pytest.raises(FitError, match="at least 2"):
        fit_switch_pairs(sweeps[:1])


def test_switch_pairs_refuse_an_offset_beyond_the_width():
    gate = np.linspace(-0.3, 0.3, 301)
    sweeps = []
    for current_p, current_n in [(1.2e-3, 0.8e-3), (0.8e-3, 1.2e-3)]:
        diff = current_p * np.tanh((gate - 0.05) / 0.03) - current_n * np.tanh((gate + 0.01) / 0.03)
        sweeps.append((gate, diff, np.full_like(gate, current_p + current_n)))
    with pytest.raises(FitError, match="unphysical"):
        fit_switch_pairs(sweeps)


def test_load_from_record(fit_cases):
    _, pin_p, pin_n, common, current_p, current_n = read_record(
        fit_cases / "load.dat", ["vd", "ifp", "ifn", "vcm", "iifp", "iifn"])
    v_pin = np.concatenate([pin_p - common, pin_n - common])
    coefficients, span = fit_load(v_pin, np.concatenate([current_p, current_n]))
    assert coefficients == pytest.approx(make_cases.LOAD, rel=0.01)
    assert span == pytest.approx((-0.35, 0.35))
    with pytest.raises(FitError, match="cross zero"):
        fit_load(v_pin[v_pin > 0], np.concatenate([current_p, current_n])[v_pin > 0])
    with pytest.raises(FitError, match="at least 12"):
        fit_load(v_pin[:8], current_p[:8])


def test_one_pole_from_record(fit_cases):
    frequency, real, imaginary = read_record(fit_cases / "loop.dat", ["frequency", "loop_re", "loop_im"])
    loop = real + 1j * imaginary
    t0, fp = fit_one_pole(frequency, loop)
    assert t0 == pytest.approx(make_cases.LOOP["t0"], rel=0.01)
    assert fp == pytest.approx(make_cases.LOOP["fp"], rel=0.01)
    with pytest.raises(FitError, match="near 0 deg"):
        fit_one_pole(frequency, -loop)
    with pytest.raises(FitError, match="below the pole"):
        fit_one_pole(frequency[frequency < 100e3], loop[frequency < 100e3])


def test_p1db_from_record(fit_cases):
    input_level, gain = read_record(fit_cases / "compression.dat", ["level", "gain"])
    a1, a3 = make_cases.COMPRESSION["a1"], make_cases.COMPRESSION["a3"]
    closed_form = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(a1 / a3))
    assert p1db_dbm(input_level, gain) == pytest.approx(level(closed_form), abs=0.1)
    with pytest.raises(FitError, match="sweep starts in compression"):
        p1db_dbm(input_level[input_level >= -1], gain[input_level >= -1])
    with pytest.raises(FitError, match="never falls"):
        p1db_dbm(input_level[input_level < -20], gain[input_level < -20])


RECORDS = {
    "gm_0": ["time", "ip", "vp"],
    "switch_up": ["vg", "idiff", "isum"],
    "load": ["vd", "ifp", "ifn", "vcm", "iifp", "iifn"],
    "loop": ["frequency", "loop_re", "loop_im"],
    "compression": ["level", "gain"],
    "trim": ["code", "im2_re", "im2_im"],
}


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
@pytest.mark.parametrize("stem", sorted(RECORDS))
def test_damaged_fit_record_fails(fit_cases, stem, damage):
    read_record(fit_cases / f"{stem}.dat", RECORDS[stem], min_rows=3)
    with pytest.raises(RecordError, match="fields where|not a number"):
        read_record(fit_cases / f"{stem}_{damage}.dat", RECORDS[stem], min_rows=3)


def test_missing_fit_record_fails(fit_cases):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(fit_cases / "loop_missing.dat", RECORDS["loop"])
