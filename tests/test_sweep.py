"""Trim sweep: the choice over 32 codes, its record reading and the trim step."""

import math
import pathlib

import numpy as np
import pytest

from falmix import model
from falmix.fit import FitError
from falmix.intercept import open_peak_for_dbm
from falmix.records import RecordError
from falmix.sweep import MARGIN, POINTS, cards_and_copies, grid_figures, trim_steps
from falmix.trim import least_of_sweep
from falmix.twotone import deck_body

PLAN = model.SPECIFIED
ROOT = pathlib.Path(__file__).resolve().parents[1]


def v_shape(null):
    return [abs(code - null) * 1e-6 + 1e-8 for code in range(32)]


# Choice over the sweep
@pytest.mark.parametrize("null, expected", [(20.2, 20), (3.7, 4), (0.0, 0), (31.0, 31)])
def test_least_of_sweep_known_answer(null, expected):
    assert least_of_sweep(v_shape(null)) == expected


def test_least_of_sweep_in_both_orders():
    magnitudes = v_shape(9.2)
    assert least_of_sweep(magnitudes) == 9
    assert least_of_sweep(magnitudes[::-1]) == 22


def test_least_of_sweep_takes_the_lower_code_on_a_tie():
    magnitudes = v_shape(20.5)
    assert magnitudes[20] == magnitudes[21]
    assert least_of_sweep(magnitudes) == 20
    assert least_of_sweep(magnitudes[::-1]) == 10


@pytest.mark.parametrize("damage, message", [
    (lambda values: values[:31], "31 magnitudes"),
    (lambda values: values + [1e-6], "33 magnitudes"),
    (lambda values: values[:5] + [math.nan] + values[6:], "not a finite"),
    (lambda values: values[:5] + [-1e-6] + values[6:], "not a finite"),
    (lambda values: values[:5] + [None] + values[6:], "not a number"),
    (lambda values: values[:5] + ["1e-6"] + values[6:], "not a number"),
    (lambda values: values[:5] + [1e-6j] + values[6:], "not a number"),
])
def test_least_of_sweep_refuses_garbled_input(damage, message):
    with pytest.raises(FitError, match=message):
        least_of_sweep(damage(v_shape(12.0)))


# Record of one code on the sweep's output grid
def write_grid_record(path, im2=2e-5 - 1e-5j, low=3e-4, high=1.5e-4, shift=0.0, dbm=(-20.0, -23.0)):
    step = PLAN["length"] / POINTS
    save_from = PLAN["start"] - MARGIN * step
    time = save_from + step * (np.arange(1, POINTS + 2 * MARGIN + 1) + shift)
    (rf1, rf2), lo = PLAN["rf"], PLAN["lo"]
    if1, if2 = rf1 - lo, rf2 - lo

    def tone(phasor, frequency):
        return np.real(phasor * np.exp(2j * np.pi * frequency * (time - PLAN["start"])))

    emf = tone(open_peak_for_dbm(dbm[0]), rf1) + tone(open_peak_for_dbm(dbm[1]), rf2)
    ifd = (tone(0.1, if1) + tone(0.05j, if2) + tone(low, 2 * if1 - if2) + tone(high, 2 * if2 - if1)
           + tone(im2, if2 - if1) + tone(0.2, 2 * lo) + 0.01)
    with open(path, "w") as handle:
        handle.write("time ifd emf\n")
        np.savetxt(handle, np.column_stack([time, ifd, emf]), fmt="%.12e")
    return path


@pytest.fixture(scope="module")
def grid_record(tmp_path_factory):
    return write_grid_record(tmp_path_factory.mktemp("sweep") / "code.dat")


def test_grid_record_known_answer(grid_record):
    # Linear resampling of the 2 GHz EMF would read the inputs 2.7 dB low and move both intercepts
    figures = grid_figures(grid_record, PLAN)

    # Tones of -20 and -23 dBm, mean gain from 0.1 and 0.05 V out
    gain = (20 * math.log10(0.1) + 20 + 20 * math.log10(0.05) + 23) / 2
    assert figures["im2_phasor"] == pytest.approx(2e-5 - 1e-5j, rel=1e-3)
    assert figures["iip2"] == pytest.approx(-43 - (20 * math.log10(abs(2e-5 - 1e-5j)) - gain), abs=0.02)
    low = (-40 - 23 - (20 * math.log10(3e-4) - gain)) / 2
    assert figures["iip3"] == pytest.approx(low, abs=0.02)


def test_grid_record_takes_the_worse_product_in_either_order(tmp_path, grid_record):
    swapped = grid_figures(write_grid_record(tmp_path / "swapped.dat", low=1.5e-4, high=3e-4), PLAN)
    high = (-20 - 46 - (20 * math.log10(3e-4) - (20 * math.log10(0.1) + 20 + 20 * math.log10(0.05) + 23) / 2)) / 2
    assert swapped["iip3"] == pytest.approx(high, abs=0.02)
    assert swapped["iip3"] != pytest.approx(grid_figures(grid_record, PLAN)["iip3"], abs=0.5)


def test_grid_record_off_the_grid_fails(tmp_path):
    with pytest.raises(RecordError, match="grid"):
        grid_figures(write_grid_record(tmp_path / "shifted.dat", shift=0.5), PLAN)


def test_grid_record_missing_or_garbled_fails(tmp_path, grid_record):
    with pytest.raises(RecordError, match="cannot read"):
        grid_figures(tmp_path / "none.dat", PLAN)
    lines = grid_record.read_text().splitlines()
    (tmp_path / "cut.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(RecordError, match="window needs|grid"):
        grid_figures(tmp_path / "cut.dat", PLAN)
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        grid_figures(tmp_path / "garbled.dat", PLAN)
    (tmp_path / "noemf.dat").write_text("time ifd\n" + "\n".join(" ".join(line.split()[:2]) for line in lines[1:40]))
    with pytest.raises(RecordError, match="no column emf"):
        grid_figures(tmp_path / "noemf.dat", PLAN)


# Deck of the sweep
def test_cards_give_each_code_its_own_share():
    shares = {code: 0.49 + code * 1e-3 for code in range(32)}
    text = cards_and_copies(dict(a1=0.02, share=0.5), shares)
    cards = [line for line in text.splitlines() if line.startswith(".model")]
    assert len(cards) == 32
    assert ".model falmix_code0 " in cards[0] and "share=0.49 " in cards[0] + " "
    assert ".model falmix_code31 " in cards[31] and "share=0.521" in cards[31]
    instances = [line for line in text.splitlines() if line.startswith("N")]
    assert len(instances) == 32 and instances[7].endswith("VCM falmix_code7")
    assert " m=" not in text


# Trim step and range from the shares
def shares_of(g_p):
    return {code: g_p(code) / (g_p(code) + 1.0) for code in range(32)}


def test_trim_steps_known_answer():
    steps = trim_steps(shares_of(lambda code: 1.0 + 0.002 * (code - 15)))
    assert steps["lsb_pct"] == pytest.approx(0.2, rel=1e-6)
    assert steps["range_low_pct"] == pytest.approx(-3.0, rel=1e-6)
    assert steps["range_high_pct"] == pytest.approx(3.2, rel=1e-6)


def test_trim_steps_follow_the_sign_of_the_side():
    steps = trim_steps(shares_of(lambda code: 1.0 - 0.002 * (code - 15)))
    assert steps["lsb_pct"] == pytest.approx(-0.2, rel=1e-6)
    assert steps["range_high_pct"] == pytest.approx(-3.2, rel=1e-6)


@pytest.mark.parametrize("code, value", [(16, None), (0, 1.2), (31, math.nan), (15, "0.5")])
def test_trim_steps_refuse_bad_shares(code, value):
    shares = shares_of(lambda code: 1.0)
    if value is None:
        del shares[code]
    else:
        shares[code] = value
    with pytest.raises(RecordError, match=f"code {code}"):
        trim_steps(shares)


# Transistor two-tone deck for the command bench
def test_deck_body_drops_models_and_cells():
    body = deck_body((ROOT / "benches" / "twotone.sp").read_text(), ROOT / "benches")
    text = "\n".join(body)
    assert ".lib" not in text and "../build" not in text and "vdd=" not in text
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in body
    assert body[-1].strip() == ".end"


def test_deck_body_refuses_a_deck_without_defaults():
    with pytest.raises(ValueError, match="default"):
        deck_body("title\n.lib x.lib mos_tt\n.include ../a.spice\n.end\n", ROOT)
