#!/usr/bin/env python3
"""Reduce the extracted core: merge transistor fingers and fold floating nets."""

import collections
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
GROUNDS = ("0", "vss", "gnd")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    devices = collections.OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) > 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            drain, gate, source, bulk, model = fields[1:6]
            params = dict(field.split("=", 1) for field in fields[6:])
            if "l" not in params or "w" not in params:
                raise SystemExit(f"merge_fingers: no w or l in '{line.strip()}'")

            # Fingers in parallel share gate, bulk, length and the unordered pair of channel ends
            key = (gate, bulk, model, params["l"], frozenset((drain, source)),
                   tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("l",))))
            devices.setdefault(key, []).append((drain, source, params))
            continue
        out.append(line)

    # Write one device a group, oriented as most of its fingers are
    merged = []
    for index, (key, fingers) in enumerate(devices.items()):
        gate, bulk, model, length, _, others = key
        drain, source = collections.Counter((d, s) for d, s, _ in fingers).most_common(1)[0][0]
        # A finger drawn the other way round brings its drain area to the source side
        oriented = []
        for finger_drain, _, params in fingers:
            params = dict(params)
            if finger_drain != drain:
                for first, second in (("ad", "as"), ("pd", "ps")):
                    params[first], params[second] = params.get(second), params.get(first)
            oriented.append({k: v for k, v in params.items() if v is not None})
        sums = {name: sum(value(p[name]) for p in oriented) for name in SUMMED if all(name in p for p in oriented)}
        widths = {p["w"] for _, _, p in fingers}
        if len(widths) != 1:
            raise SystemExit(f"merge_fingers: fingers of unequal width on gate {gate}: {sorted(widths)}")
        # Name each device after its gate net, so that noise summaries can tell the blocks apart
        text = f"XM{index}_{gate} {drain} {gate} {source} {bulk} {model} l={length} ng={len(fingers)}"
        text += "".join(f" {name}={sums[name]:.6g}" for name in SUMMED if name in sums)
        text += "".join(f" {k}={v}" for k, v in others)
        merged.append(text + "\n")

    # Place the merged devices after the subcircuit line
    position = next(i for i, line in enumerate(out) if line.lower().startswith(".subckt"))
    return out[:position + 1] + merged + out[position + 1:], sum(len(f) for f in devices.values()), len(devices)


def element(line):
    """Kind, nodes and model of one netlist line; None for lines that carry no element."""
    fields = line.split()
    if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends", ".end"):
        return None
    name = fields[0]
    if name.startswith("Rfloat"):
        if len(fields) != 4:
            raise SystemExit(f"merge_fingers: cannot read '{line.strip()}'")
        return "float", [fields[1]], None
    # Keep the extraction's ties between ports that share a net (GMSENSE on VSS) as they are
    if name.startswith("Rtie"):
        if len(fields) != 4:
            raise SystemExit(f"merge_fingers: cannot read '{line.strip()}'")
        value(fields[3])
        return "device", fields[1:3], None
    if name[0] in "Cc":
        if len(fields) != 4:
            raise SystemExit(f"merge_fingers: cannot read '{line.strip()}'")
        value(fields[3])
        return "cap", fields[1:3], None
    if name[0] in "Xx":
        positional = [field for field in fields[1:] if "=" not in field]
        if positional != fields[1:len(positional) + 1] or len(positional) < 3:
            raise SystemExit(f"merge_fingers: cannot read '{line.strip()}'")
        model = positional[-1]
        kind = "resistor" if model in RESISTOR_MODELS else "device"
        return kind, positional[:-1], model
    raise SystemExit(f"merge_fingers: cannot read '{line.strip()}'")


def find_bodies(floating, couplings, resistors):
    """Give each resistor body net the terminal pair of its own resistor."""
    # Parallel units share a terminal pair, so a pair takes as many bodies as it has units
    units = collections.Counter(resistors)
    candidates = []
    for net in floating:
        for pair in units:
            reached = [couplings.get(frozenset((net, end)), 0.0) for end in pair]
            touched = sum(c > 0 for c in reached)
            if touched:
                candidates.append((touched, sum(reached), net, pair))

    # Take the strongest ties first: both heads before one, then the larger coupling
    candidates.sort(key=lambda item: (-item[0], -item[1], item[2], item[3]))
    bodies = {}
    for _, _, net, pair in candidates:
        if net not in bodies and units[pair] > 0:
            bodies[net] = pair
            units[pair] -= 1
    return bodies


def is_ground(net):
    return net.lower() in GROUNDS


def totals(capacitors):
    grounded = sum(c for first, second, c in capacitors if is_ground(first) or is_ground(second))
    return grounded, sum(c for _, _, c in capacitors) - grounded


def eliminate_floating(lines):
    """Put resistor bodies on their terminals and fold nets that only capacitors reach."""
    parsed = [element(line) for line in lines]
    floating = {item[1][0] for item in parsed if item and item[0] == "float"}

    # A net that a device reaches is not floating, whatever Rfloat says
    for line, item in zip(lines, parsed):
        if item and item[0] in ("device", "resistor") and set(item[1]) & floating:
            raise SystemExit(f"merge_fingers: floating net on a device in '{line.strip()}'")

    capacitors = [(item[1][0], item[1][1], value(line.split()[3]))
                  for line, item in zip(lines, parsed) if item and item[0] == "cap"]
    couplings = collections.defaultdict(float)
    for first, second, c in capacitors:
        if first != second and {first, second} & floating:
            couplings[frozenset((first, second))] += c
    resistors = [tuple(sorted(item[1][:2])) for item in parsed
                 if item and item[0] == "resistor" and item[1][0] != item[1][1]]
    bodies = find_bodies(sorted(floating), couplings, resistors)

    # Split each body's capacitance half to each head, as the pi model of a uniform RC line does
    def ends(net):
        return [(end, 0.5) for end in bodies[net]] if net in bodies else [(net, 1.0)]

    moved = collections.defaultdict(float)
    own = 0.0
    for pair, c in couplings.items():
        first, second = sorted(pair)
        for one, share_one in ends(first):
            for other, share_other in ends(second):
                if one == other:
                    own += c * share_one * share_other
                else:
                    moved[frozenset((one, other))] += c * share_one * share_other

    # Fold what is left floating; couplings between its neighbours grow by Ci*Cj/sum (exact for C)
    folded = sorted(floating - set(bodies))
    for net in folded:
        edges = {next(iter(pair - {net})): c for pair, c in moved.items() if net in pair}
        for other in edges:
            del moved[frozenset((net, other))]
        total = sum(edges.values())
        names = sorted(edges)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                moved[frozenset((first, second))] += edges[first] * edges[second] / total

    kept = [line for line, item in zip(lines, parsed)
            if not (item and item[0] == "float")
            and not (item and item[0] == "cap" and set(item[1]) & floating)]
    added = [(*sorted(pair), c) for pair, c in sorted(moved.items(), key=lambda item: sorted(item[0])) if c > 0]
    result_caps = [(first, second, c) for first, second, c in capacitors if not {first, second} & floating] + added
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    written = [f"Cf{index} {first} {second} {c:.6g}\n" for index, (first, second, c) in enumerate(added)]
    report = {"bodies": len(bodies), "resistors": len(resistors), "folded": len(folded),
              "before": totals(capacitors), "after": totals(result_caps), "own": own}
    return kept[:end] + written + kept[end:], report


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    if sum(line.lower().startswith(".subckt") for line in lines) != 1:
        raise SystemExit(f"merge_fingers: {source} must hold exactly one subcircuit")
    lines, report = eliminate_floating(lines)
    result, fingers, groups = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {source}\n")
        handle.writelines(result)
    print(f"merge_fingers: {report['bodies']} resistor bodies put on the heads of their own resistors "
          f"({report['resistors']} resistors), {report['folded']} floating nets folded")
    for label in ("before", "after"):
        grounded, between = report[label]
        print(f"merge_fingers: capacitance {label}: {grounded * 1e15:.1f} fF to ground, "
              f"{between * 1e15:.1f} fF between nets, {(grounded + between) * 1e15:.1f} fF in all")
    print(f"merge_fingers: {report['own'] * 1e15:.1f} fF between bodies and their own heads dropped")
    print(f"merge_fingers: {fingers} fingers into {groups} devices in {target}")


if __name__ == "__main__":
    main()
