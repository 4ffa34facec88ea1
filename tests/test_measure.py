"""Measurement code against synthetic records with known answers."""

import math
import pathlib

import numpy as np
import pytest

from falmix.intercept import available_power_dbm, iip2_dbm, iip3_dbm, open_peak_for_dbm
from falmix.noise import device_totals, read_ascii_raw, rf_split
from falmix.records import RecordError, read_record
from falmix.tones import clean_ratio_db, tone_amplitudes

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F1, F2 = 500e3, 900e3
WINDOW = 10e-6
A1, A2, A3 = 4.0, 0.4, -0.8

# Closed-form intercepts of a1 x + a2 x^2 + a3 x^3, as amplitudes at the input
IP3_AMPLITUDE = math.sqrt(4 / 3 * abs(A1 / A3))
IP2_AMPLITUDE = abs(A1 / A2)


def level(amplitude):
    return 20 * math.log10(amplitude)


def measure_twotone(name):
    time, output, stimulus = read_record(CASES / name, ["time", "ifd", "rfd"])
    inputs = tone_amplitudes(time, stimulus, 0.5e-6, WINDOW, [F1, F2])
    out1, out2, low, high, im2 = tone_amplitudes(
        time, output, 0.5e-6, WINDOW, [F1, F2, 2 * F1 - F2, 2 * F2 - F1, F2 - F1])
    return inputs, (out1, out2, low, high, im2)


def test_tone_amplitude_and_clean_ratio():
    time, value = read_record(CASES / "tone_clean.dat", ["time", "ifd"])
    amplitude, = tone_amplitudes(time, value, 0.5e-6, 4e-6, [F1])
    assert amplitude == pytest.approx(0.1, rel=0.01)
    ratio = clean_ratio_db(time, value, 0.5e-6, 4e-6, F1, 50e3, 5e6)
    assert ratio == pytest.approx(46.0, abs=0.3)


def test_incoherent_tone_fails():
    time, value = read_record(CASES / "tone_clean.dat", ["time", "ifd"])
    with pytest.raises(RecordError, match="not coherent"):
        tone_amplitudes(time, value, 0.5e-6, 4e-6, [F1 * 1.1])


def test_available_power_round_trip():
    # 0 dBm from 100 ohm is 0.894 V peak open circuit
    assert open_peak_for_dbm(0.0) == pytest.approx(0.8944, rel=1e-3)
    assert available_power_dbm(open_peak_for_dbm(-30.0)) == pytest.approx(-30.0)
    assert available_power_dbm(2 * open_peak_for_dbm(-30.0)) == pytest.approx(-30.0 + 6.02, abs=0.01)


@pytest.mark.parametrize("name", ["twotone_equal.dat", "twotone_unequal.dat", "twotone_swapped.dat"])
def test_iip3_from_polynomial(name):
    (in1, in2), (out1, out2, low, high, _) = measure_twotone(name)
    measured = iip3_dbm(level(in1), level(in2), out1, out2, low, high)
    assert measured == pytest.approx(level(IP3_AMPLITUDE), abs=0.5)


@pytest.mark.parametrize("name", ["twotone_equal.dat", "twotone_unequal.dat", "twotone_swapped.dat"])
def test_iip2_from_polynomial(name):
    (in1, in2), (out1, out2, _, _, im2) = measure_twotone(name)
    measured = iip2_dbm(level(in1), level(in2), out1, out2, im2)
    assert measured == pytest.approx(level(IP2_AMPLITUDE), abs=0.5)


def test_iip3_takes_the_worse_product_in_either_order():
    # Products 6 dB apart: the larger one sets the intercept, whichever side it is on
    worse = iip3_dbm(-20, -20, 1.0, 1.0, 0.02, 0.01)
    assert worse == pytest.approx(iip3_dbm(-20, -20, 1.0, 1.0, 0.01, 0.02))
    assert worse == pytest.approx(-20 + level(1.0 / 0.02) / 2)
    assert worse < iip3_dbm(-20, -20, 1.0, 1.0, 0.01, 0.01) - 2.9


@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat"])
def test_damaged_record_fails(name):
    with pytest.raises(RecordError):
        read_record(CASES / name, ["time", "ifd"])


def test_record_shorter_than_window_fails():
    time, value = read_record(CASES / "short.dat", ["time", "ifd"])
    with pytest.raises(RecordError, match="window needs"):
        tone_amplitudes(time, value, 0.5e-6, 4e-6, [F1])


def test_missing_record_and_column_fail(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "none.dat", ["time", "ifd"])
    with pytest.raises(RecordError, match="no column"):
        read_record(CASES / "tone_clean.dat", ["time", "rfd"])


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "back.dat"
    rows = "\n".join(f"{t:e} {np.sin(t):e}" for t in np.linspace(0, 1e-6, 40)[::-1])
    path.write_text("time ifd\n" + rows + "\n")
    with pytest.raises(RecordError, match="does not increase"):
        read_record(path, ["time", "ifd"])


NOISE_GROUPS = (["rgp", "rgn"], [".xcore.xgm."], [".xcore.xload."])


def test_noise_generator_parts_are_not_counted_twice(noise_cases):
    totals = device_totals(read_ascii_raw(noise_cases / "noise_split.raw"))
    assert sorted(totals) == ["n.xcore.xgm.xm1.nsg13_lv_nmos", "n.xcore.xload.xmpp.nsg13_lv_pmos", "rgn", "rgp"]


@pytest.mark.parametrize("name, message", [("noise_cut.raw", "values where"),
                                           ("noise_stray.raw", "belongs to no group")])
def test_damaged_noise_summary_fails(noise_cases, name, message):
    rf = read_ascii_raw(noise_cases / "noise_rf.raw")
    with pytest.raises(RecordError, match=message):
        rf_split(read_ascii_raw(noise_cases / name), rf, *NOISE_GROUPS, [".xcore.xgm."])


RF_GROUPS = (["rsrcp", "rsrcn"], [".xrfin.", ".xcore.xgm."], [".xcore.xload."])
REFERENCE = [".xcore.xgm."]


def test_rf_split_carries_the_source_by_the_thermal_part(noise_cases):
    low = read_ascii_raw(noise_cases / "noise_low.raw")
    rf = read_ascii_raw(noise_cases / "noise_rf.raw")
    nf_db, shares = rf_split(low, rf, *RF_GROUPS, REFERENCE)
    # Path ratio 100, so in units of 1e-18 V^2/Hz: source 2, ahead 2 + 4, behind 16
    assert nf_db == pytest.approx(10 * math.log10(12 * math.pi ** 2 / 8), abs=0.01)
    assert shares["ahead"] == pytest.approx(0.25, abs=1e-3)
    assert shares["behind"] == pytest.approx(2 / 3, abs=1e-3)


def test_rf_split_needs_the_rf_point_first(noise_cases):
    low = read_ascii_raw(noise_cases / "noise_low.raw")
    rf = read_ascii_raw(noise_cases / "noise_rf.raw")
    with pytest.raises(RecordError):
        rf_split(rf, low, *RF_GROUPS, REFERENCE)


@pytest.mark.parametrize("name", ["noise_rf_cut.raw", "noise_rf_bare.raw"])
def test_damaged_rf_point_fails(noise_cases, name):
    low = read_ascii_raw(noise_cases / "noise_low.raw")
    with pytest.raises(RecordError):
        rf_split(low, read_ascii_raw(noise_cases / name), *RF_GROUPS, REFERENCE)
