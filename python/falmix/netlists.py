"""Netlist variants for the fitting runs."""

import re

# PDHC gate nets: GAP and GAN in the schematic leaf, xpdhc_gap and xpdhc_gan once extracted
GATE = re.compile(r"^(xpdhc_)?ga[pn]$", re.I)


def hold_pdhc(text):
    """Drop the PDHC coupling capacitors and tie the PDHC gates to VBA."""
    lines, dropped, renamed = [], 0, 0
    for line in text.splitlines():
        fields = line.split()

        # Coupling capacitor from an X node to a PDHC gate
        if fields and fields[0][:1].upper() == "X" and "cap_cmim" in fields:
            nodes = fields[1:fields.index("cap_cmim")]
            if any(GATE.match(node) for node in nodes):
                dropped += 1
                continue

        # Gate nets renamed to VBA in every other element
        if fields and not line.lstrip().startswith(("*", ".")):
            new = [fields[0]] + ["VBA" if GATE.match(field) else field for field in fields[1:]]
            if new != fields:
                renamed += 1
                line = " ".join(new)

                # A wiring capacitor between two gate-side nets now shorts to itself
                if new[0][:1].upper() == "C" and new[1] == new[2]:
                    continue
        lines.append(line)

    if dropped != 2 or renamed < 2:
        raise ValueError(f"PDHC not found to hold: {dropped} coupling capacitors, {renamed} lines on the gates")
    return "\n".join(lines) + "\n"


# Nets of the top that the fitting runs split, by instance
SPLIT = {"xcmfb": {"VCTRL": "VCTRLA"}, "xlobuf": {"LOQP": "LOBP", "LOQN": "LOBN"}}


def split_top(text):
    """The falmix subcircuit as top-level instances, with the loop and the LO path split open."""
    body, ports, inside = [], None, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "falmix"]:
            ports, inside = fields[2:], True
            continue
        if inside and fields[:1] == [".ends"]:
            inside = False
            continue
        if inside and fields and fields[0][:1].lower() == "x":
            renames = SPLIT.get(fields[0].lower(), {})
            nodes = [renames.get(node, node) for node in fields[1:-1]]
            nodes = ["0" if node == "VSS" else node for node in nodes]
            body.append(" ".join([fields[0]] + nodes + [fields[-1]]))
    if ports is None or inside:
        raise ValueError("no complete .subckt falmix in the top netlist")
    found = {line.split()[0].lower() for line in body}
    missing = sorted(set(SPLIT) - found)
    if missing:
        raise ValueError(f"the top has no {', '.join(missing)} to split")
    return "* falmix top, split for the fitting runs\n" + "\n".join(body) + "\n"
