"""Reduction of the extracted core against small netlists with known answers."""

import collections
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"
FEMTO = 1e-15

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def reduce(name, tmp_path):
    target = tmp_path / f"{name}.out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / f"{name}.spice"), str(target)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, target


def capacitances(path):
    """Capacitance between each pair of nets, parallel capacitors summed."""
    pairs = collections.defaultdict(float)
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            pairs[frozenset(fields[1:3])] += merge_fingers.value(fields[3])
    return pairs


def test_body_stays_on_its_resistor(tmp_path):
    result, target = reduce("merge_body", tmp_path)
    assert result.returncode == 0
    pairs = capacitances(target)

    # Half of each body coupling lands on each head; body to own head becomes head to head
    assert pairs[frozenset(("A", "VSS"))] == pytest.approx(7 * FEMTO)
    assert pairs[frozenset(("B", "VSS"))] == pytest.approx(5 * FEMTO)
    assert pairs[frozenset(("A", "B"))] == pytest.approx(1 * FEMTO)
    assert pairs[frozenset(("A", "C"))] == pytest.approx(2 * FEMTO)
    assert pairs[frozenset(("B", "C"))] == pytest.approx(2 * FEMTO)
    assert not any("body" in pair for pair in pairs)
    assert "Rfloat" not in target.read_text()

    # The totals agree but for the dropped body-to-own-head half
    assert "1 resistor bodies" in result.stdout
    assert "before: 12.0 fF to ground, 6.0 fF between nets, 18.0 fF in all" in result.stdout
    assert "after: 12.0 fF to ground, 5.0 fF between nets, 17.0 fF in all" in result.stdout
    assert "1.0 fF between bodies and their own heads dropped" in result.stdout


def test_fingers_still_merge(tmp_path):
    result, target = reduce("merge_body", tmp_path)
    assert "2 fingers into 1 devices" in result.stdout
    devices = [line for line in target.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert len(devices) == 1 and "ng=2" in devices[0] and "w=6e-06" in devices[0]


def test_floating_metal_folds_exactly(tmp_path):
    result, target = reduce("merge_fold", tmp_path)
    assert result.returncode == 0
    pairs = capacitances(target)

    # Star-mesh of 2, 3 and 5 fF gives Ci*Cj/10; the body's halves sit beside it
    assert pairs[frozenset(("P", "R"))] == pytest.approx(0.6 * FEMTO)
    assert pairs[frozenset(("R", "VSS"))] == pytest.approx(1.5 * FEMTO)
    assert pairs[frozenset(("P", "VSS"))] == pytest.approx((1.0 + 3.0) * FEMTO)
    assert pairs[frozenset(("Q", "VSS"))] == pytest.approx(3.0 * FEMTO)
    assert pairs[frozenset(("P", "Q"))] == pytest.approx(1.0 * FEMTO)
    assert "1 resistor bodies" in result.stdout and "1 floating nets folded" in result.stdout


def test_shared_head_goes_by_coupling(tmp_path):
    result, target = reduce("merge_shared", tmp_path)
    assert result.returncode == 0
    pairs = capacitances(target)
    assert pairs[frozenset(("T1", "VSS"))] == pytest.approx(1 * FEMTO)
    assert pairs[frozenset(("T2", "VSS"))] == pytest.approx(2 * FEMTO)
    assert pairs[frozenset(("S", "VSS"))] == pytest.approx(3 * FEMTO)


@pytest.mark.parametrize("name, message", [
    ("merge_garbled", "cannot read 'C2 body A'"),
    ("merge_device_floating", "floating net on a device"),
])
def test_refuses(name, message, tmp_path):
    result, target = reduce(name, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_port_tie_is_kept(tmp_path):
    result, target = reduce("merge_tie", tmp_path)
    assert result.returncode == 0
    text = target.read_text()

    # The tie stays as written, and the floating plate still folds into its neighbours
    assert "Rtie0 SENSE VSS 1m" in text
    assert capacitances(target)[frozenset(("A", "VSS"))] == pytest.approx(1 * FEMTO)
    assert "1 floating nets folded" in result.stdout


def test_refuses_a_tie_without_value(tmp_path):
    case = tmp_path / "tie.spice"
    case.write_text(".subckt cell SENSE VSS\nRtie0 SENSE VSS\n.ends cell\n")
    target = tmp_path / "tie.out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(case), str(target)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read 'Rtie0 SENSE VSS'" in result.stderr
