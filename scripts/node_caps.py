"""Total wiring capacitance on chosen nets of an extracted netlist, with the largest partners.

    python3 scripts/node_caps.py build/extracted/ring.spice ring1 ring2 ring3 out_div out_pre out_buf
"""

import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def value(text):
    """A SPICE capacitance in farads: 1.2e-15, 1.2f or 1.2fF."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fapn]?)F?", text)
    if match is None:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def capacitances(text):
    """{(net, other): farads} over every two-terminal capacitor card, both ways round."""
    pairs = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor card without a value: {line!r}")
        first, second, farads = fields[1], fields[2], value(fields[3])
        for net, other in ((first, second), (second, first)):
            pairs[(net, other)] = pairs.get((net, other), 0.0) + farads
    return pairs


def totals(text, nets):
    """{net: farads}; a net with no capacitor at all is an error, since it is then not in the netlist."""
    pairs = capacitances(text)
    found = {}
    for net in nets:
        found[net] = sum(farads for (name, other), farads in pairs.items() if name == net)
        if not any(name == net for name, other in pairs):
            raise ValueError(f"no capacitor on {net}")
    return found


def main():
    path, nets = Path(sys.argv[1]), sys.argv[2:]
    text = path.read_text()
    pairs = capacitances(text)
    for net, farads in totals(text, nets).items():
        partners = sorted(((f, other) for (name, other), f in pairs.items() if name == net), reverse=True)[:4]
        listed = ", ".join(f"{other} {f * 1e15:.2f}" for f, other in partners)
        print(f"{net} = {farads * 1e15:.2f} fF ({listed})")


if __name__ == "__main__":
    main()
