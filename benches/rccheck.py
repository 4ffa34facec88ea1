#!/usr/bin/env python3
"""Wiring check of the drawn core on its RC extraction."""

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "falmix.toml"
FOLDER = ROOT / "build" / "rc"
CORNERS = ["ss_hot", "ff_hot", "ss_hot_bcs"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

TRIM_BENCH = """
# Trim step and range with the loop closed, for the wiring check
[[bench]]
name = "rctrim"
deck = "benches/rctrim.sp"
"""

# Figure, label, unit, scale, kind of bound, bound
TARGETS = [
    ("rctrim.core_supply_ma", "core's VDD current", "mA", 1.0, "relative", 0.01),
    ("op.vx_v", "V_X", "mV", 1e3, "absolute", 5.0),
    ("op.vctrl_v", "VCTRL", "mV", 1e3, "absolute", 10.0),
    ("rctrim.trim_step_pct", "trim step 15 to 16", "%", 1.0, "relative", 0.10),
]

# Elements of the schematic blocks on VDD whose current rctrim.sp sums as the rest of the mixer
ACCOUNTED = {
    "rfin": set(),
    "lobuf": {"XRLP", "XRLN"},
    "cmfb": {"XM3", "XM4"},
    "bias": {f"XMP{index}" for index in range(7)},
}
CAPACITORS = ("cap_cmim", "cparasitic")

SHOWN = [
    ("op.supply_ma", "VDD current", "mA", 1.0),
    ("rctrim.trim_mean_step_pct", "trim mean step", "%", 1.0),
    ("rctrim.trim_range_pct", "trim range 0 to 31", "%", 1.0),
    ("rctrim.trim_balanced_pct", "leak at code 15", "%", 1.0),
    ("op.if_cm_v", "IF common mode", "mV", 1e3),
    ("op.sat_margin_mv", "saturation margin", "mV", 1.0),
]


class CheckError(Exception):
    pass


def core_table(lines):
    """Line span of the [[cell]] table that names the core."""
    starts = [i for i, line in enumerate(lines) if line.lstrip().startswith("[")] + [len(lines)]
    for begin, end in zip(starts, starts[1:]):
        if lines[begin].strip() != "[[cell]]":
            continue
        if any(re.fullmatch(r'\s*name\s*=\s*"core"\s*(#.*)?', line) for line in lines[begin + 1:end]):
            return begin, end
    raise CheckError(f"{CONFIG.name} has no [[cell]] named core")


def write_configs(patience=None):
    text = CONFIG.read_text()
    lines = text.splitlines()
    begin, end = core_table(lines)

    # Drop the core's own netlist and ask signoff for its RC extraction
    body = [line for line in lines[begin + 1:end]
            if not re.match(r"\s*(extracted|parasitics)\s*=", line)]
    while body and not body[-1].strip():
        body.pop()
    body.append('parasitics = "rc"')
    rc_lines = lines[:begin + 1] + body + [""] + lines[end:]

    # Give the RC copy a longer time-out for its gain transient, which runs for tens of minutes
    if patience is not None:
        rc_lines = [line for line in rc_lines if not re.match(r"patience\s*=", line)]
        first_table = next(i for i, line in enumerate(rc_lines) if line.lstrip().startswith("["))
        rc_lines.insert(first_table, f"patience = {patience}\n")

    FOLDER.mkdir(parents=True, exist_ok=True)
    header = "# Written by benches/rccheck.py from signoff/falmix.toml; edits here are lost\n"
    configs = {"rc": FOLDER / "falmix_rc.toml", "c": FOLDER / "falmix_c.toml"}
    configs["rc"].write_text(header + "\n".join(rc_lines) + "\n" + TRIM_BENCH)
    configs["c"].write_text(header + text + TRIM_BENCH)

    # Confirm what signoff will read
    for kind, path in configs.items():
        with path.open("rb") as handle:
            parsed = tomllib.load(handle)
        core = [cell for cell in parsed.get("cell", []) if cell.get("name") == "core"]
        if len(core) != 1:
            raise CheckError(f"{path} holds {len(core)} core cells")
        wanted = {"rc": ("rc", False), "c": ("c", True)}[kind]
        if (core[0].get("parasitics", "c"), "extracted" in core[0]) != wanted:
            raise CheckError(f"{path}: core has parasitics {core[0].get('parasitics')!r} "
                             f"and extracted {core[0].get('extracted')!r}")
        result = subprocess.run(["signoff", "validate", str(path.relative_to(ROOT))], cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise CheckError(f"signoff validate {path.name}: {result.stdout.strip()} {result.stderr.strip()}")
    return configs


def check_rest():
    """The rest-of-mixer current in rctrim.sp must cover every element of those blocks on VDD."""
    for block, accounted in ACCOUNTED.items():
        path = ROOT / "build" / "xschem" / f"{block}.spice"
        if not path.exists():
            raise CheckError(f"no {path.relative_to(ROOT)}; run make first")
        on_supply = set()
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or fields[0][0] not in "XxRrMmIiVv":
                continue
            positional = [field for field in fields[1:] if "=" not in field]
            if "VDD" in positional[:-1] and positional[-1] not in CAPACITORS:
                on_supply.add(fields[0].upper())
        if on_supply != accounted:
            raise CheckError(f"{block} has {sorted(on_supply)} on VDD, while benches/rctrim.sp counts "
                             f"{sorted(accounted)} in the rest of the mixer")


def simulate(config, bench, corner, kind):
    out = FOLDER / f"{kind}-{bench}-{corner}"
    # Pin IREF and VCM to their nominal values, so that the range rows on op add no runs
    command = ["signoff", "sim", "-j", "1", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "--at", "iref=20e-6", "--at", "vcm=0.7", "--out", str(out.relative_to(ROOT))]
    print(f"rccheck: running {bench} at {corner} on the {kind.upper()} extraction", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / f"{kind}-{bench}-{corner}.log").write_text(result.stdout + result.stderr)
    runs = sorted((out / "spec" / bench).glob(f"{corner}*/run.log"))
    if result.returncode != 0 or len(runs) != 1:
        raise CheckError(f"{' '.join(command)} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    log = runs[0]
    text = log.read_text(errors="replace")

    # Refuse an operating point that fell back to a transient one
    if re.search(r"transient op", text, re.I):
        raise CheckError(f"{log.relative_to(ROOT)}: the operating point fell back to a transient one")
    summary = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}")]
    if not summary or re.search(r"\berror\b", summary[0], re.I):
        raise CheckError(f"{bench} at {corner} on {kind.upper()}: {summary[0] if summary else 'no figures'}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[f"{bench}.{match.group(1)}"] = float(match.group(2))
            except ValueError:
                figures[f"{bench}.{match.group(1)}"] = None
    return figures


def read(figures, name, kind, corner):
    value = figures.get(name)
    if value is None or value != value or abs(value) == float("inf"):
        raise CheckError(f"{name} at {corner} on the {kind.upper()} extraction cannot be read ({value})")
    return value


def judge(corner, results):
    lines = [f"{corner}: RC extraction against C extraction",
             f"  {'figure':<22} {'C':>10} {'RC':>10} {'RC - C':>10}  target"]
    misses = 0
    c_figures, rc_figures = results["c"], results["rc"]

    # Compare the two decks' operating points, which must be the same
    for name in ("supply_ma", "vctrl_v"):
        for kind, figures in results.items():
            op_value = read(figures, f"op.{name}", kind, corner)
            trim_value = read(figures, f"rctrim.{name}", kind, corner)
            if abs(op_value - trim_value) > 1e-3 * abs(op_value):
                raise CheckError(f"{corner} {kind.upper()}: op and rctrim disagree on {name} "
                                 f"({op_value} against {trim_value})")

    for name, label, unit, scale, rule, bound in TARGETS:
        c_value = read(c_figures, name, "c", corner) * scale
        rc_value = read(rc_figures, name, "rc", corner) * scale
        difference = rc_value - c_value
        if rule == "relative":
            if c_value == 0:
                raise CheckError(f"{name} at {corner} is zero on the C extraction")
            met = abs(difference) <= bound * abs(c_value)
            target = f"within {bound * 100:g}% ({100 * difference / abs(c_value):+.1f}%)"
        else:
            met = abs(difference) <= bound
            target = f"within {bound:g} {unit}"
        misses += not met
        lines.append(f"  {label + ' (' + unit + ')':<22} {c_value:>10.4g} {rc_value:>10.4g} {difference:>+10.3g}  "
                     f"{target} {'PASS' if met else 'MISS'}")
    for name, label, unit, scale in SHOWN:
        c_value = read(c_figures, name, "c", corner) * scale
        rc_value = read(rc_figures, name, "rc", corner) * scale
        lines.append(f"  {label + ' (' + unit + ')':<22} {c_value:>10.4g} {rc_value:>10.4g} "
                     f"{rc_value - c_value:>+10.3g}  shown")
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--configs-only", action="store_true", help="write the configuration copies and stop")
    parser.add_argument("--patience", type=int, help="time-out factor of the RC copy (default: the sign-off's)")
    arguments = parser.parse_args()
    try:
        configs = write_configs(arguments.patience)
        print(f"rccheck: wrote {configs['rc'].relative_to(ROOT)} and {configs['c'].relative_to(ROOT)}", flush=True)
        if arguments.configs_only:
            return 0
        check_rest()

        # Run op from the sign-off configuration and rctrim from its copy, one run at a time
        report, misses = [], 0
        for corner in arguments.corners:
            results = {}
            for kind in ("c", "rc"):
                op_config = CONFIG if kind == "c" else configs["rc"]
                results[kind] = simulate(op_config, "op", corner, kind)
                results[kind].update(simulate(configs[kind], "rctrim", corner, kind))
            lines, missed = judge(corner, results)
            print("\n".join(lines), flush=True)
            report += lines + [""]
            misses += missed
    except CheckError as error:
        print(f"rccheck: ERROR {error}", flush=True)
        return 2

    (FOLDER / "rccheck.txt").write_text("\n".join(report))
    verdict = "every target met" if not misses else f"{misses} targets missed"
    print(f"rccheck: {verdict}; figures in {(FOLDER / 'rccheck.txt').relative_to(ROOT)}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
