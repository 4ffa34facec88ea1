"""Judgement of the wiring check on made-up figures."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rccheck  # noqa: E402

C_FIGURES = {
    "op.supply_ma": 5.0, "op.vctrl_v": 0.60, "op.vx_v": 0.220, "op.if_cm_v": 0.70, "op.sat_margin_mv": 90.0,
    "rctrim.supply_ma": 5.0, "rctrim.vctrl_v": 0.60, "rctrim.core_supply_ma": 2.7,
    "rctrim.trim_step_pct": 0.094, "rctrim.trim_mean_step_pct": 0.095, "rctrim.trim_range_pct": 2.9,
    "rctrim.trim_balanced_pct": 0.0,
}


def results(**changes):
    rc_figures = dict(C_FIGURES)
    rc_figures.update({name.replace("__", "."): value for name, value in changes.items()})
    return {"c": dict(C_FIGURES), "rc": rc_figures}


def verdicts(lines):
    return {line.split("(")[0].strip(): line.split()[-1] for line in lines if line.endswith(("PASS", "MISS"))}


def test_equal_netlists_pass():
    lines, misses = rccheck.judge("tt", results())
    assert misses == 0
    assert set(verdicts(lines).values()) == {"PASS"}


def test_each_bound():
    changed = results(rctrim__core_supply_ma=2.7 * 0.985, op__vx_v=0.2149, op__vctrl_v=0.595,
                      rctrim__vctrl_v=0.595, rctrim__trim_step_pct=0.104)
    lines, misses = rccheck.judge("tt", changed)
    found = verdicts(lines)
    assert found["core's VDD current"] == "MISS"
    assert found["V_X"] == "MISS"
    assert found["VCTRL"] == "PASS"
    assert found["trim step 15 to 16"] == "MISS"
    assert misses == 3


def test_reversed_step_misses():
    lines, misses = rccheck.judge("tt", results(rctrim__trim_step_pct=-0.094))
    assert verdicts(lines)["trim step 15 to 16"] == "MISS" and misses == 1


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_unreadable_figure_is_an_error(value):
    with pytest.raises(rccheck.CheckError, match="cannot be read"):
        rccheck.judge("tt", results(op__vx_v=value))


def test_missing_figure_is_an_error():
    broken = results()
    del broken["rc"]["rctrim.trim_step_pct"]
    with pytest.raises(rccheck.CheckError, match="trim_step_pct"):
        rccheck.judge("tt", broken)


def test_decks_must_share_the_operating_point():
    with pytest.raises(rccheck.CheckError, match="disagree"):
        rccheck.judge("tt", results(rctrim__supply_ma=4.0))


def test_core_table_is_found():
    lines = ['[library]', 'cells = ["core"]', '', '[[cell]]', 'name = "other"', '', '[[cell]]',
             'name = "core"', 'parasitics = "c"', 'extracted = "x"', '', '[[bench]]', 'name = "op"']
    assert rccheck.core_table(lines) == (6, 11)
    with pytest.raises(rccheck.CheckError):
        rccheck.core_table(lines[:6])
