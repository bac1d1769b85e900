"""Capacitance that each ring node's band bank puts on the node in every code, from Magic's extraction.

    python3 scripts/bank_caps.py build/extracted/ring.spice --devices 0.94 ring1 ring2 ring3

Every MIM from the node leads to a plate, whose switch to vss names its bit. A unit that is on adds its MIM
and the plate's wiring to the node. One that is off adds them in series with the plate's stray capacitance:
its wiring to every other net, its divider MIM to vss where it has one, and the switch and keeper
(--devices, in fF a plate, which the extraction does not hold). Wiring between plates of one bit is left
out, because they move together, and so is the keeper's conduction while the node is low. MIM values follow the kit's model (2 fF/um2 and 0.19 fF/um at the nominal corner).
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import node_caps  # noqa: E402

MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_\d$")
NFET = re.compile(r"sky130_fd_pr__nfet_\w+$")
AREA, PERIMETER = 2e-15, 0.19e-15


class BankError(Exception):
    pass


def devices(text):
    """(nodes, model, settings) of every device line."""
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0][0] in "xX":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        settings = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        if len(positional) < 3:
            raise BankError(f"too few nodes: {line}")
        found.append((positional[:-1], positional[-1], settings))
    return found


def mim_value(settings):
    try:
        w, l = float(settings["w"]), float(settings["l"])
        count = float(settings.get("m", 1))
    except (KeyError, ValueError):
        raise BankError(f"a MIM without a readable size: {settings}") from None
    return count * (AREA * w * l + PERIMETER * 2 * (w + l))


def units(text, node, device_farads):
    """[(bit, on, off)] of every plate that a MIM joins to node, in farads."""
    parts = devices(text)
    pairs = node_caps.capacitances(text)
    plates = {}
    for nodes, model, settings in parts:
        if not MIM.match(model) or nodes[0] != node:
            continue
        bits = [n[1] for n, m, s in parts if NFET.match(m) and nodes[1] in (n[0], n[2]) and "vss" in (n[0], n[2])]
        if len(bits) != 1:
            raise BankError(f"plate {nodes[1]} of {node} has {len(bits)} switches to vss")
        plates[nodes[1]] = (bits[0], mim_value(settings))
    if not plates:
        raise BankError(f"no MIM on {node}")

    # plates of one bit move together, so the wiring between them carries no charge
    found = []
    for plate, (bit, value) in plates.items():
        divider = sum(mim_value(s) for n, m, s in parts if MIM.match(m) and n == [plate, "vss"])
        wiring = pairs.get((plate, node), 0.0)
        stray = sum(f for (a, b), f in pairs.items() if a == plate and b != node and plates.get(b, ("",))[0] != bit)
        stray += device_farads + divider
        on = value + wiring
        found.append((bit, on, on * stray / (on + stray)))
    return found


def codes(found):
    """Bank capacitance of codes 0 to 63, with bit k of the code switching the units on bitk."""
    names = sorted({bit for bit, _, _ in found})
    if names != [f"bit{k}" for k in range(6)]:
        raise BankError(f"the bits found are {names}")
    table = []
    for code in range(64):
        table.append(sum(on if code >> int(bit[3:]) & 1 else off for bit, on, off in found))
    return table


def main():
    arguments = sys.argv[1:]
    if len(arguments) < 4 or arguments[1] != "--devices":
        raise SystemExit(__doc__)
    text = Path(arguments[0]).read_text()
    device_farads = float(arguments[2]) * 1e-15
    for node in arguments[3:]:
        found = units(text, node, device_farads)
        table = codes(found)
        steps = [b - a for a, b in zip(table, table[1:])]
        weights = {bit: sum(on - off for b, on, off in found if b == bit) for bit in sorted({b for b, _, _ in found})}
        unit = weights["bit2"]
        print(f"{node}: code 0 {table[0] * 1e15:.1f} fF, code 63 {table[-1] * 1e15:.1f} fF, weights "
              + ", ".join(f"{bit} {w * 1e15:.2f} fF ({w / unit:.3f})" for bit, w in weights.items()))
        print(f"{node}: steps {min(steps) * 1e15:.2f} to {max(steps) * 1e15:.2f} fF, "
              f"{'monotonic' if min(steps) > 0 else 'NOT monotonic'}")
        for start in range(0, 64, 8):
            print(f"{node} codes {start:2d}-{start + 7:2d}: " + " ".join(f"{c * 1e15:6.1f}" for c in table[start:start + 8]))


if __name__ == "__main__":
    try:
        main()
    except (BankError, ValueError) as error:
        print(f"bank_caps: {error}", file=sys.stderr)
        sys.exit(1)
