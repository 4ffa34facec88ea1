"""Operating point with the LO running."""

import pytest

from falmix import model
from falmix.blockruns import RunError

LOG = """running_vctrl = 0.766262
running_if_cm = 0.70372
running_if_diff = -0.00266
running_vctrl_drift = {vctrl_drift}
running_if_cm_drift = {cm_drift}
"""


def test_running_point_is_read():
    print("reading a settled running log")
    vctrl, if_cm = model.running_point(LOG.format(vctrl_drift="1.9E-06", cm_drift="-6.9E-06"))
    assert vctrl == pytest.approx(0.766262)
    assert if_cm == pytest.approx(0.70372)


@pytest.mark.parametrize("vctrl_drift, cm_drift", [("2.0E-03", "0"), ("0", "-1.5E-03"), ("nan", "0")])
def test_running_point_refuses_a_drifting_window(vctrl_drift, cm_drift):
    with pytest.raises(RunError, match="drifts"):
        model.running_point(LOG.format(vctrl_drift=vctrl_drift, cm_drift=cm_drift))


def test_running_point_refuses_a_missing_line():
    text = LOG.format(vctrl_drift="0", cm_drift="0").replace("running_if_cm = 0.70372\n", "")
    with pytest.raises(RunError, match="0 lines of running_if_cm"):
        model.running_point(text)
