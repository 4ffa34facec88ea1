"""Records of the transistor trim search."""

import cmath
import hashlib
import json
import math
import os
import pathlib

from .fit import FitError


def run_key(sample, files, values):
    """Hash of the sample, the files that a run reads and its parameters."""
    digest = hashlib.sha256()
    digest.update(f"sample {int(sample)}\n".encode())
    for path in files:
        data = pathlib.Path(path).read_bytes()
        digest.update(f"{pathlib.Path(path).name} {len(data)}\n".encode())
        digest.update(data)
    digest.update(json.dumps(values, sort_keys=True, default=repr).encode())
    return digest.hexdigest()


def check_run(code, record):
    """A run record: the code's IIP2 in dBm and its complex IM2 phasor as [real, imaginary]."""
    try:
        iip2 = float(record["iip2"])
        real, imaginary = (float(part) for part in record["im2"])
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"code {code}: record {record!r} is not an IIP2 and a phasor") from error
    phasor = complex(real, imaginary)
    if not (math.isfinite(iip2) and cmath.isfinite(phasor)):
        raise FitError(f"code {code}: IIP2 {iip2} or phasor {phasor} is not finite")
    if phasor == 0:
        raise FitError(f"code {code}: IM2 phasor is zero")
    return dict(iip2=iip2, im2_phasor=phasor)


def check_code(code):
    try:
        code = int(code)
    except (TypeError, ValueError) as error:
        raise FitError(f"code {code!r} is not a number") from error
    if not 0 <= code <= 31:
        raise FitError(f"code {code} outside 0..31")
    return code


class RunCache:
    """Transistor runs of one sample by code, each kept with the key of the inputs that made it."""

    def __init__(self, path, sample):
        self.path = pathlib.Path(path)
        self.sample = int(sample)
        self.entries = {}
        if not self.path.exists():
            return

        # Refuse a damaged cache rather than run around it
        try:
            stored = json.loads(self.path.read_text())
            if stored["sample"] != self.sample:
                raise FitError(f"{self.path}: holds sample {stored['sample']}, not {self.sample}")
            for code, entry in stored["codes"].items():
                check_run(code, entry)
                if not isinstance(entry.get("key"), str):
                    raise FitError(f"{self.path}: code {code} has no key")
                self.entries[check_code(code)] = entry
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
            raise FitError(f"{self.path}: not a run cache ({error})") from error

    def get(self, code, key):
        """The run at code if it was made from the same inputs, else None."""
        entry = self.entries.get(check_code(code))
        if entry is None or entry["key"] != key:
            return None
        return check_run(code, entry)

    def put(self, code, key, iip2, phasor):
        entry = dict(key=key, iip2=float(iip2), im2=[complex(phasor).real, complex(phasor).imag])
        check_run(code, entry)
        self.entries[check_code(code)] = entry

        # Write a new file and rename it over the old one, so a killed run leaves no half file
        self.path.parent.mkdir(parents=True, exist_ok=True)
        scratch = self.path.with_name(self.path.name + ".new")
        codes = {str(code): self.entries[code] for code in sorted(self.entries)}
        scratch.write_text(json.dumps(dict(sample=self.sample, codes=codes), indent=1))
        os.replace(scratch, self.path)


def read_result(path):
    """One sample's result as the search bench writes it, checked."""
    try:
        result = json.loads(pathlib.Path(path).read_text())
        runs = {check_code(code): check_run(code, entry) for code, entry in result["runs"].items()}
        for name in ("chosen", "model_code"):
            if check_code(result[name]) not in runs:
                raise FitError(f"{path}: {name} {result[name]} has no run")
        null = float(result["null"])
        sample = int(result["sample"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise FitError(f"{path}: not a trim result ({error})") from error
    if not math.isfinite(null):
        raise FitError(f"{path}: null {null} is not finite")
    return dict(sample=sample, runs=runs, null=null, chosen=int(result["chosen"]),
                model_code=int(result["model_code"]))


def phasor_text(phasor):
    return f"{phasor.real:+.3e} {phasor.imag:+.3e}j"


def sample_table(result):
    """Lines of one sample: every code run, then the choices."""
    runs = result["runs"]
    lines = [f"sample {result['sample']}", f"{'code':>4}  {'IIP2 (dBm)':>10}  IM2 phasor (V)"]
    for code in sorted(runs):
        lines.append(f"{code:>4}  {runs[code]['iip2']:>10.2f}  {phasor_text(runs[code]['im2_phasor'])}")
    lines.append(f"continuous null {result['null']:.2f}")
    lines.append(f"transistor code {result['chosen']}, IIP2 {runs[result['chosen']]['iip2']:.2f} dBm")
    lines.append(f"model code {result['model_code']}, transistor IIP2 there "
                 f"{runs[result['model_code']]['iip2']:.2f} dBm")
    if 15 in runs:
        lines.append(f"IIP2 at code 15 {runs[15]['iip2']:.2f} dBm")
    return lines


def summary_table(results):
    """One line a sample, in sample order, and the worst IIP2 at each choice of code."""
    if not results:
        raise FitError("no sample to tabulate")
    results = sorted(results, key=lambda result: result["sample"])
    samples = [result["sample"] for result in results]
    if len(set(samples)) != len(samples):
        raise FitError(f"samples repeat: {samples}")
    lines = ["| sample | null | transistor code | IIP2 there (dBm) | model code | transistor IIP2 there (dBm) "
             "| IIP2 at 15 (dBm) |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        runs = result["runs"]
        balanced = f"{runs[15]['iip2']:.2f}" if 15 in runs else "not run"
        lines.append(f"| {result['sample']} | {result['null']:.2f} | {result['chosen']} | "
                     f"{runs[result['chosen']]['iip2']:.2f} | {result['model_code']} | "
                     f"{runs[result['model_code']]['iip2']:.2f} | {balanced} |")
    worst = {
        "transistor code": min(result["runs"][result["chosen"]]["iip2"] for result in results),
        "model code": min(result["runs"][result["model_code"]]["iip2"] for result in results),
    }
    for name, value in worst.items():
        lines.append(f"worst IIP2 at the {name}: {value:.2f} dBm")
    return lines
