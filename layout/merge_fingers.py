#!/usr/bin/env python3
"""Reduce the extracted core: merge transistor fingers and fold floating nets."""

import collections
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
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


def eliminate_floating(lines):
    """Fold every net that only capacitors reach into its neighbours (star-mesh, exact for C)."""
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    couplings = collections.defaultdict(float)
    kept = []
    for line in lines:
        fields = line.split()
        if line.startswith("Rfloat"):
            continue
        if fields and fields[0][0] in "Cc" and len(fields) == 4 and (set(fields[1:3]) & floating):
            couplings[frozenset(fields[1:3])] += value(fields[3])
            continue
        kept.append(line)

    # A net that a device reaches is not floating, whatever Rfloat says
    for line in kept:
        fields = line.split()
        if fields and fields[0][0] in "XxRrMm" and set(fields[1:5]) & floating:
            raise SystemExit(f"merge_fingers: floating net on a device in '{line.strip()}'")

    # Eliminate one floating net at a time; couplings between its neighbours grow by Ci*Cj/sum
    before = sum(couplings.values())
    for net in sorted(floating):
        edges = {next(iter(pair - {net})): c for pair, c in couplings.items() if net in pair and len(pair) == 2}
        for other in edges:
            del couplings[frozenset((net, other))]
        total = sum(edges.values())
        if total <= 0:
            continue
        names = sorted(edges)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                couplings[frozenset((first, second))] += edges[first] * edges[second] / total
    after = sum(c for pair, c in couplings.items() if len(pair) == 2)
    folded = [f"Cf{index} {' '.join(sorted(pair))} {c:.6g}\n"
              for index, (pair, c) in enumerate(sorted(couplings.items(), key=lambda item: sorted(item[0])))
              if len(pair) == 2 and c > 0]
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + folded + kept[end:], len(floating), before, after


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    if sum(line.lower().startswith(".subckt") for line in lines) != 1:
        raise SystemExit(f"merge_fingers: {source} must hold exactly one subcircuit")
    lines, floating, before, after = eliminate_floating(lines)
    result, fingers, groups = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {source}\n")
        handle.writelines(result)
    print(f"merge_fingers: {floating} floating nets folded ({before * 1e15:.1f} fF of their capacitors "
          f"became {after * 1e15:.1f} fF between the nets that remain)")
    print(f"merge_fingers: {fingers} fingers into {groups} devices in {target}")


if __name__ == "__main__":
    main()
