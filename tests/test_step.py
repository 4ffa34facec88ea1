"""Step response against records with known answers."""

import math

import numpy as np
import pytest

from falmix.records import RecordError, read_record
from falmix.step import step_response

PERIOD = 0.5e-9
STEP = 10e-3
TAU = 20e-9


def second_order(t, zeta, natural):
    damped = natural * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    return 1 - np.exp(-zeta * natural * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)


def record(shape, up=1.0):
    # Level of 0.7 V, a step at 1 us and back at 1.2 us, under a 4 GHz ripple of 5 mV
    time = np.arange(0, 1.5e-6, 10e-12)
    after_up = np.clip(time - 1.0e-6, 0, None)
    after_down = np.clip(time - 1.2e-6, 0, None)
    level = 0.7 + up * STEP * (shape(after_up) * (time >= 1.0e-6) - shape(after_down) * (time >= 1.2e-6))
    return time, level + 5e-3 * np.sin(2 * math.pi * 2 / PERIOD * time)


def test_first_order_settles_in_ln50_tau():
    time, value = record(lambda t: 1 - np.exp(-t / TAU))
    overshoot, settle = step_response(time, value, 1.0e-6, (0.9e-6, 1.0e-6), (1.15e-6, 1.2e-6), PERIOD, STEP)
    assert overshoot == pytest.approx(0, abs=0.05)
    assert settle == pytest.approx(TAU * math.log(50), rel=0.03)


@pytest.mark.parametrize("up", [1.0, -1.0])
def test_second_order_overshoot_either_sign(up):
    zeta, natural = 0.4, 2 * math.pi * 20e6
    time, value = record(lambda t: second_order(t, zeta, natural), up)
    overshoot, settle = step_response(time, value, 1.0e-6, (0.9e-6, 1.0e-6), (1.15e-6, 1.2e-6), PERIOD, up * STEP)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.3)
    assert 3 / (zeta * natural) < settle < 5 / (zeta * natural)


def test_the_back_edge_reads_as_a_step_down():
    time, value = record(lambda t: 1 - np.exp(-t / TAU))
    overshoot, settle = step_response(time, value, 1.2e-6, (1.15e-6, 1.2e-6), (1.4e-6, 1.49e-6), PERIOD, -STEP)
    assert settle == pytest.approx(TAU * math.log(50), rel=0.03)


def test_step_of_the_wrong_sign_fails():
    time, value = record(lambda t: 1 - np.exp(-t / TAU))
    with pytest.raises(RecordError, match="expected"):
        step_response(time, value, 1.0e-6, (0.9e-6, 1.0e-6), (1.15e-6, 1.2e-6), PERIOD, -STEP)


def test_record_ending_early_fails():
    time, value = record(lambda t: 1 - np.exp(-t / TAU))
    keep = time < 1.1e-6
    with pytest.raises(RecordError, match="does not cover"):
        step_response(time[keep], value[keep], 1.0e-6, (0.9e-6, 1.0e-6), (1.15e-6, 1.2e-6), PERIOD, STEP)


def test_uneven_grid_fails():
    time, value = record(lambda t: 1 - np.exp(-t / TAU))
    time = time * (1 + 1e-2 * np.sin(time / 1e-7))
    with pytest.raises(RecordError, match="uniform"):
        step_response(time, value, 1.0e-6, (0.9e-6, 1.0e-6), (1.15e-6, 1.2e-6), PERIOD, STEP)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "cm.dat"
    time, value = record(lambda t: 1 - np.exp(-t / TAU))
    rows = [f"{t:.10e} {v:.10e}" for t, v in zip(time[:200], value[:200])]
    rows[100] = "1.0e-9 nan-ish"
    path.write_text("time cm\n" + "\n".join(rows) + "\n")
    with pytest.raises(RecordError):
        read_record(path, ["time", "cm"])
