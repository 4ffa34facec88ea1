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
