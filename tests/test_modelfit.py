"""Block records into model parameters."""

import numpy as np
import pytest

from falmix import modelfit
from falmix.fit import switching_fundamental
from falmix.netlists import hold_pdhc, split_top
from falmix.records import RecordError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"

# Known model: a1 v + a2 v^2 + a3 v^3 + a5 v^5 a side, tanh switching of 0.63 V over 0.33 V
A1, A2, A3, A5 = 12e-3, 20e-3, -45e-3, -0.15
LO_GATE, VSW = 0.63, 0.33
LEVELS = (0.0075, 0.0236, 0.047)


def write_tones(path, side, second=1.0):
    # Record of the tone deck: 2.05 and 2.06 GHz at the pins, LO 2.0 GHz, 5 ps steps
    time = np.arange(0, 250e-9 + 1e-15, 5e-12)
    rf = np.cos(2 * np.pi * modelfit.RF1 * time) + second * np.cos(2 * np.pi * modelfit.RF2 * time + 0.7)
    lo = np.cos(2 * np.pi * modelfit.LO * time + 0.2)
    switch = np.tanh(LO_GATE * lo / VSW)
    v = side * rf

    def gm(x):
        return A1 * x + A2 * x ** 2 + A3 * x ** 3 + A5 * x ** 5

    drawn_diff = (gm(v) - gm(-v)) * switch
    drawn_sum = gm(v) + gm(-v)
    columns = [time, drawn_diff, drawn_sum, 2 * v, 0.46 * lo, LO_GATE * lo]
    header = "time drawn_diff drawn_sum rfd lo_pins lo_gates"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


@pytest.fixture(scope="module")
def tone_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tones")
    print(f"writing {len(LEVELS)} tone records in {folder}")
    return [modelfit.read_tones(write_tones(folder / f"tones{index}.dat", side))
            for index, side in enumerate(LEVELS)]


def test_tone_records_give_the_known_polynomial(tone_runs):
    gm, lo_gate = modelfit.transconductance(tone_runs, VSW)
    assert lo_gate == pytest.approx(LO_GATE, rel=1e-3)
    assert gm["a1"] == pytest.approx(A1, rel=0.01)
    assert gm["a2"] == pytest.approx(A2, rel=0.01)
    assert gm["a3"] == pytest.approx(A3, rel=0.02)
    assert gm["a5"] == pytest.approx(A5, rel=0.05)


def test_switching_conversion_is_applied_once(tone_runs):
    # The fundamental at the IF is the side current times s1, never twice or half of it
    s1 = switching_fundamental(LO_GATE, VSW)
    run = tone_runs[0]
    assert run["fundamental"] == pytest.approx(A1 * LEVELS[0] * s1, rel=0.02)


def test_tones_of_unequal_level_are_refused(tmp_path):
    path = write_tones(tmp_path / "tones.dat", 0.02, second=0.8)
    with pytest.raises(RecordError, match="tones differ"):
        modelfit.read_tones(path)


def test_truncated_tone_record_is_refused(tmp_path):
    path = write_tones(tmp_path / "tones.dat", 0.02)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RecordError):
        modelfit.read_tones(path)


def test_hold_pdhc_drops_the_coupling_and_ties_the_gates():
    held = hold_pdhc((CASES / "core_pdhc.spice").read_text())
    assert "cap_cmim" not in held
    assert "XM1a XP VBA VSS VSS" in held and "XM2a XN VBA VSS VSS" in held
    assert "XR1 VBA VBA VSS" in held
    assert "Cw1" not in held


def test_hold_pdhc_refuses_a_netlist_without_a_pdhc():
    with pytest.raises(ValueError, match="PDHC not found"):
        hold_pdhc(".subckt core A B\nR1 A B 1k\n.ends\n")


def share_lines(codes, g_p=-0.0111, g_n=-0.0114):
    return "\n".join(f"share_code {code} {g_p - 2e-5 * code:.6g} {g_n:.6g}" for code in codes)


def test_shares_of_every_code():
    shares = modelfit.shares(share_lines(range(32)))
    assert shares[0] < shares[15] < shares[31]
    assert shares[15] == pytest.approx((0.0111 + 3e-4) / (0.0111 + 3e-4 + 0.0114), rel=1e-4)


def test_shares_with_a_missing_code_are_refused():
    with pytest.raises(RecordError, match="31 of the 32"):
        modelfit.shares(share_lines(range(31)))


def test_garbled_share_line_is_refused():
    with pytest.raises((RecordError, ValueError)):
        modelfit.shares(share_lines(range(32)) + "\nshare_code 7 -0.01x -0.01")


@pytest.mark.parametrize("vos_p, vos_n", [(1.5e-3, -0.5e-3), (-0.5e-3, 1.5e-3)])
def test_pair_offsets_reproduce_the_leakage(vos_p, vos_n):
    # Leakage of a common-mode current through tanh pairs with known offsets, in both orders
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    gate = LO_GATE * np.cos(theta)
    leak = np.mean(np.tanh((gate - vos_p) / VSW) - np.tanh((gate - vos_n) / VSW)) / 2
    fitted_p, fitted_n = modelfit.pair_offsets((vos_p + vos_n) / 2, complex(leak), LO_GATE, VSW)
    assert fitted_p - fitted_n == pytest.approx(vos_p - vos_n, rel=0.02)
    assert (fitted_p + fitted_n) / 2 == pytest.approx((vos_p + vos_n) / 2, abs=1e-9)


def test_leakage_is_weighted_by_the_common_mode_current():
    runs = [dict(im2_sum=1e-6 + 0j, im2_diff=4e-9 + 0j), dict(im2_sum=1e-5 + 0j, im2_diff=1e-8 + 0j)]
    assert modelfit.leakage(runs).real == pytest.approx((4e-15 + 1e-13) / (1e-12 + 1e-10), rel=1e-9)
    with pytest.raises(RecordError, match="no common-mode"):
        modelfit.leakage([dict(im2_sum=0j, im2_diff=1e-9 + 0j)])


TOP = """.subckt falmix VDD VSS RFP RFN LOP LON IFP IFN IREF VCM T4 T3 T2 T1 T0
xrfin RFP RFN GP GN VB VSS rfin
xcore VDD VSS GP GN VBA LOQP LOQN IFP IFN VCTRL T4 T3 T2 T1 T0 GMSENSE core
xlobuf VDD VSS LOP LON LOQP LOQN VLB VQG NBLO lobuf
xcmfb VDD VSS IFP IFN VCM VCTRL NBOTA cmfb
xbias VDD VSS IREF VB VQG VLB VBA NBLO NBOTA GMSENSE bias
.ends falmix
"""


def test_split_top_opens_the_loop_and_the_lo_path_only():
    lines = split_top(TOP).splitlines()[1:]
    assert [line.split()[0] for line in lines] == ["xrfin", "xcore", "xlobuf", "xcmfb", "xbias"]
    assert lines[1] == "xcore VDD 0 GP GN VBA LOQP LOQN IFP IFN VCTRL T4 T3 T2 T1 T0 GMSENSE core"
    assert lines[2] == "xlobuf VDD 0 LOP LON LOBP LOBN VLB VQG NBLO lobuf"
    assert lines[3] == "xcmfb VDD 0 IFP IFN VCM VCTRLA NBOTA cmfb"


def test_split_top_refuses_a_top_without_the_loop():
    with pytest.raises(ValueError, match="xcmfb"):
        split_top(TOP.replace("xcmfb", "xother"))


def test_swing_term_from_offset_runs():
    h2 = -0.8
    reference = dict(fundamental=1e-4)
    offsets = [(v, dict(fundamental=1e-4 * (1 + h2 * v * v))) for v in (0.08, 0.16)]
    found, residual = modelfit.swing(reference, offsets)
    assert found == pytest.approx(h2, rel=1e-9)
    assert residual < 1e-9

    # A doubled or sign-flipped term would miss by far more than this
    assert abs(found - 2 * h2) > 0.5 and abs(found + h2) > 0.5


@pytest.mark.parametrize("reference, offsets, message", [
    (dict(fundamental=1e-4), [], "no tone run"),
    (dict(fundamental=0.0), [(0.1, dict(fundamental=1e-4))], "positive level"),
    (dict(fundamental=1e-4), [(0.0, dict(fundamental=1e-4))], "ratio"),
    (dict(fundamental=1e-4), [(0.1, dict(fundamental=float("nan")))], "ratio"),
])
def test_swing_refuses_unusable_runs(reference, offsets, message):
    with pytest.raises(RecordError, match=message):
        modelfit.swing(reference, offsets)
