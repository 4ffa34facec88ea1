"""Transistor trim records: continuous null, run cache and tables."""

import json

import pytest

from falmix.fit import FitError
from falmix.transistortrim import RunCache, read_result, run_key, sample_table, summary_table
from falmix.trim import continuous_null

BETA = (0.6 + 0.8j) * 1e-5


# Continuous null
@pytest.mark.parametrize("null", [5.3, 13.5, 26.25, -4.0, 40.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_null_code_known_answer(null, sign):
    beta = sign * BETA

    # Add a part of alpha at right angles to beta, which no code can cancel
    alpha = -null * beta + 3j * beta
    assert continuous_null(alpha, beta) == pytest.approx(null, abs=1e-9)


def test_null_code_halved_beta_doubles_the_null():
    assert continuous_null(-6 * BETA, BETA / 2) == pytest.approx(12.0)
    assert continuous_null(6 * BETA, BETA) == pytest.approx(-6.0)


@pytest.mark.parametrize("alpha, beta, message", [
    (1e-5, 0, "beta is zero"),
    (complex("nan"), BETA, "not finite"),
    (1e-5, complex("inf"), "not finite"),
])
def test_null_code_refuses(alpha, beta, message):
    with pytest.raises(FitError, match=message):
        continuous_null(alpha, beta)


# Cache key
@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt sample 1\n.option seed=1\n")
    netlist.write_text(".subckt core a b\nR1 a b 1k\n.ends\n")
    return header, netlist


def test_key_repeats_for_the_same_inputs(inputs, tmp_path):
    key = run_key(1, inputs, dict(code=15, vdd=1.2))
    copy = tmp_path / "copy"
    copy.mkdir()
    for path in inputs:
        (copy / path.name).write_bytes(path.read_bytes())
    assert run_key(1, [copy / path.name for path in inputs], dict(vdd=1.2, code=15)) == key


def test_key_follows_sample_files_and_values(inputs):
    header, netlist = inputs
    key = run_key(1, inputs, dict(code=15))
    assert run_key(2, inputs, dict(code=15)) != key
    assert run_key(1, inputs, dict(code=16)) != key
    assert run_key(1, [netlist, header], dict(code=15)) != key
    netlist.write_text(netlist.read_text().replace("1k", "1.01k"))
    assert run_key(1, inputs, dict(code=15)) != key


def test_key_needs_its_files(inputs, tmp_path):
    with pytest.raises(FileNotFoundError):
        run_key(1, [*inputs, tmp_path / "missing.spice"], dict(code=15))


# Run cache
def test_cache_keeps_runs_by_key(tmp_path):
    path = tmp_path / "cache" / "sample_3.json"
    cache = RunCache(path, 3)
    assert cache.get(7, "key7") is None
    cache.put(7, "key7", 52.5, 2e-5 - 1e-5j)
    cache.put(23, "key23", 61.0, -3e-6 + 4e-6j)

    reloaded = RunCache(path, 3)
    assert reloaded.get(7, "key7") == dict(iip2=52.5, im2_phasor=2e-5 - 1e-5j)
    assert reloaded.get(23, "key23")["im2_phasor"] == -3e-6 + 4e-6j
    assert reloaded.get(7, "other") is None
    assert reloaded.get(15, "key7") is None


@pytest.mark.parametrize("text, message", [
    ("{not json", "not a run cache"),
    ('{"sample": 4, "codes": {}}', "holds sample 4"),
    ('{"codes": {}}', "not a run cache"),
    ('{"sample": 3, "codes": {"7": {"key": "k", "iip2": 50}}}', "not an IIP2 and a phasor"),
    ('{"sample": 3, "codes": {"7": {"key": "k", "iip2": "NaN", "im2": [1e-5, 0]}}}', "not finite"),
    ('{"sample": 3, "codes": {"40": {"key": "k", "iip2": 50, "im2": [1e-5, 0]}}}', "outside"),
    ('{"sample": 3, "codes": {"7": {"iip2": 50, "im2": [1e-5, 0]}}}', "no key"),
])
def test_cache_refuses_a_damaged_file(tmp_path, text, message):
    path = tmp_path / "sample_3.json"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        RunCache(path, 3)


# Result tables
def result(sample, iip2, chosen=14, model_code=15, null=13.8):
    runs = {str(code): dict(iip2=value, im2=[1e-5 * (code - null), 2e-6]) for code, value in iip2.items()}
    return dict(sample=sample, runs=runs, null=null, chosen=chosen, model_code=model_code)


def write(folder, record, name="sample.json"):
    path = folder / name
    path.write_text(json.dumps(record))
    return path


def test_sample_table_lists_every_code(tmp_path):
    record = read_result(write(tmp_path, result(1, {7: 45.0, 13: 58.2, 14: 63.4, 15: 57.1, 23: 44.0})))
    lines = sample_table(record)
    assert lines[0] == "sample 1"
    assert [line.split()[0] for line in lines[2:7]] == ["7", "13", "14", "15", "23"]
    assert lines[2] == "   7       45.00  -6.800e-05 +2.000e-06j"
    assert "continuous null 13.80" in lines
    assert "transistor code 14, IIP2 63.40 dBm" in lines
    assert "model code 15, transistor IIP2 there 57.10 dBm" in lines
    assert "IIP2 at code 15 57.10 dBm" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_sample_in_either_order(tmp_path, order):
    records = [read_result(write(tmp_path, result(1, {14: 63.4, 15: 57.1}), "a.json")),
               read_result(write(tmp_path, result(2, {14: 59.9, 15: 61.2}), "b.json"))][::order]
    lines = summary_table(records)
    assert lines[2].startswith("| 1 | 13.80 | 14 | 63.40 | 15 | 57.10 | 57.10 |")
    assert lines[3].startswith("| 2 |")
    assert lines[-2] == "worst IIP2 at the transistor code: 59.90 dBm"
    assert lines[-1] == "worst IIP2 at the model code: 57.10 dBm"


def test_summary_refuses_no_sample_and_repeats(tmp_path):
    with pytest.raises(FitError, match="no sample"):
        summary_table([])
    record = read_result(write(tmp_path, result(1, {14: 63.4, 15: 57.1})))
    with pytest.raises(FitError, match="repeat"):
        summary_table([record, record])


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("null"), "not a trim result"),
    (lambda record: record.update(chosen=16), "chosen 16 has no run"),
    (lambda record: record.update(model_code=31), "model_code 31 has no run"),
    (lambda record: record["runs"]["14"].update(im2=[0, 0]), "phasor is zero"),
    (lambda record: record.update(null="many"), "not a trim result"),
])
def test_result_refuses_garbled_records(tmp_path, change, message):
    record = result(1, {14: 63.4, 15: 57.1})
    change(record)
    with pytest.raises(FitError, match=message):
        read_result(write(tmp_path, record))


def test_result_refuses_a_truncated_file(tmp_path):
    path = write(tmp_path, result(1, {14: 63.4, 15: 57.1}))
    path.write_text(path.read_text()[:40])
    with pytest.raises(FitError, match="not a trim result"):
        read_result(path)
