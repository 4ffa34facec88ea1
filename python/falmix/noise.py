"""Noise split for the running mixer from a frozen-quad .noise summary."""

import math

import numpy as np

from .records import RecordError


def read_ascii_raw(path):
    """Return the frequency axis and every vector of an ASCII ngspice raw file, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from error

    # Read the header
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RecordError(f"{path}: no variable or point count in the header") from error
    if header.get("Flags", "real") != "real":
        raise RecordError(f"{path}: {header['Flags']} data, real expected")

    # Read the variable names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RecordError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
        raise RecordError(f"{path}: variable list cut short")

    # Read the values, point by point
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise RecordError(f"{path}: not a number in '{line}'") from error
    if len(numbers) != count * points:
        raise RecordError(f"{path}: {len(numbers)} values where {count} x {points} are declared")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: value is not finite")

    # Keep the first of any repeated name
    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name, table[:, column])
    return vectors


def device_totals(vectors):
    """Output noise densities of whole devices, without their separate generators."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        parent = name.rpartition("_")[0]
        is_part = False
        while parent:
            if parent in known:
                is_part = True
                break
            parent = parent.rpartition("_")[0]
        if not is_part:
            totals[name[len("onoise_"):]] = vectors[name]
    return totals


def _grouped(vectors, source, ahead, behind, index):
    """Whole-device densities sorted into the three groups, checked against the total at index."""
    totals = device_totals(vectors)
    if "onoise_spectrum" not in vectors:
        raise RecordError("no onoise_spectrum in the record")

    # Every device must belong to one group, and the groups must add up to the total
    groups = {"source": {}, "ahead": {}, "behind": {}}
    for name, density in totals.items():
        for group, fragments in (("source", source), ("ahead", ahead), ("behind", behind)):
            if any(fragment in name for fragment in fragments):
                groups[group][name] = density
                break
        else:
            raise RecordError(f"noise source {name} belongs to no group")
    total = sum(float(d[index]) ** 2 for d in totals.values())
    reported = float(vectors["onoise_spectrum"][index]) ** 2
    if not math.isclose(total, reported, rel_tol=0.02):
        raise RecordError(f"device noise adds to {total:.4g} V^2/Hz where the total is {reported:.4g}")
    if not groups["source"]:
        raise RecordError("no source resistor in the record")
    return groups


def _power(group, index):
    return sum(float(d[index]) ** 2 for d in group.values())


def _figure(powers):
    factor = sum(powers.values()) / powers["source"]
    nf_dsb_db = 10 * math.log10(factor * math.pi ** 2 / 8)
    whole = sum(powers.values())
    return nf_dsb_db, {group: power / whole for group, power in powers.items()}


def rf_split(low, rf, source, ahead, behind, reference, part="_idid", if_index=0, white_index=1):
    """DSB noise figure where the RF input blocks the source below RF.

    low holds the IF and white points and rf the RF point, both as read_ascii_raw gives them.
    Sources ahead of the quad are compared with the source at RF. The source's RF output is
    carried to the IF by the ratio, white point over RF, of the thermal channel noise (generator
    part) of the reference devices, which enter at the X nodes as the signal current does.
    Sources behind the quad are taken at the IF. Returns (nf_dsb_db, shares), where shares maps
    each group to its part of the output noise power.
    """
    # IF below the white point below RF
    try:
        points = (low["frequency"][if_index], low["frequency"][white_index], rf["frequency"][0])
    except (KeyError, IndexError) as error:
        raise RecordError("the records lack the IF, white or RF point") from error
    if not points[0] < points[1] < points[2]:
        raise RecordError(f"points at {points[0]:g}, {points[1]:g} and {points[2]:g} Hz, rising order expected")

    low_groups = _grouped(low, source, ahead, behind, if_index)
    _grouped(low, source, ahead, behind, white_index)
    rf_groups = _grouped(rf, source, ahead, behind, 0)

    # Path from the X nodes to the IF, at the white point over RF
    names = [name for name in device_totals(rf) if any(fragment in name for fragment in reference)]
    if not names:
        raise RecordError("no reference device in the record")
    missing = [name for name in names if f"onoise_{name}{part}" not in low or f"onoise_{name}{part}" not in rf]
    if missing:
        raise RecordError(f"no {part} part for {', '.join(missing)}")
    white = sum(float(low[f"onoise_{name}{part}"][white_index]) ** 2 for name in names)
    at_rf = sum(float(rf[f"onoise_{name}{part}"][0]) ** 2 for name in names)
    if white <= 0 or at_rf <= 0:
        raise RecordError(f"the reference devices' {part} noise is zero")
    path_ratio = white / at_rf

    powers = {
        "source": _power(rf_groups["source"], 0) * path_ratio,
        "ahead": _power(rf_groups["ahead"], 0) * path_ratio,
        "behind": _power(low_groups["behind"], if_index),
    }
    return _figure(powers)
