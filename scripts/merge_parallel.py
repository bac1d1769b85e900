"""Merge the parallel devices of Magic's flat extraction into arrayed devices, for faster simulation.

    python3 scripts/merge_parallel.py EXTRACTED.spice MERGED.spice

Magic draws a multi-finger device as fingers of its own, so the extracted ring holds about 2.4 times the
MOSFETs of its schematic and simulates that much slower. MOSFETs with the same gate, bulk, model, w and l
between the same two nets (either way round) become one device with m and mult equal to their number,
and with each junction's area and perimeter averaged over the fingers, so that the totals are kept. MIM
units with the same plates and size become one arrayed unit. Every capacitor and every other device is
copied as it is. The output is generated: it is remade from Magic's extraction and never edited.
"""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_\d$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    settings = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            settings[key.lower()] = value
    if len(positional) < 3:
        raise NetlistError(f"too few nodes: {line}")
    return tokens[0], positional[:-1], positional[-1], settings


def number(text):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a plain number: {text}") from None


def merge(text):
    """The merged netlist, and the number of device lines before and after."""
    out, groups, order = [], {}, []
    inside = False
    before = after = 0
    for line in logical_lines(text):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if inside:
                raise NetlistError("subcircuit inside a subcircuit")
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                out.append(emit(key, groups[key]))
            after += len(order)
            groups, order = {}, []
            inside = False
            out.append(line)
            continue
        if not inside or not head.startswith("x"):
            out.append(line)
            continue
        before += 1
        name, nodes, model, settings = parse_device(line)
        if "m" in settings or "mult" in settings:
            raise NetlistError(f"{name} is arrayed already")
        if MOSFET.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"{name}: a MOSFET needs four nodes")
            drain, gate, source, bulk = nodes
            pair = tuple(sorted((drain, source)))
            key = ("mos", pair, gate, bulk, model, settings.get("w"), settings.get("l"))
            swapped = drain != pair[0]
            junction = {k: number(settings.get(k, "0")) for k in JUNCTION}
            if swapped:
                junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        elif MIM.match(model):
            if len(nodes) != 2:
                raise NetlistError(f"{name}: a MIM needs two nodes")
            key = ("mim", tuple(nodes), model, settings.get("w"), settings.get("l"))
            junction = {}
        else:
            out.append(line)
            after += 1
            continue
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "junction": {k: 0.0 for k in junction}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for k, value in junction.items():
            group["junction"][k] += value
    if inside:
        raise NetlistError("subcircuit has no .ends")
    return "\n".join(out) + "\n", before, after


def emit(key, group):
    count = group["count"]
    if key[0] == "mos":
        _, (drain, source), gate, bulk, model, width, length = key
        junction = " ".join(f"{k}={group['junction'][k] / count:.6g}" for k in JUNCTION)
        text = f"{group['name']} {drain} {gate} {source} {bulk} {model} {junction} w={width} l={length}"
    else:
        _, (top, bottom), model, width, length = key
        text = f"{group['name']} {top} {bottom} {model} w={width} l={length}"
    if count > 1:
        text += f" mult={count} m={count}"
    return text


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text, before, after = merge(source.read_text())
    target.write_text(f"* generated by scripts/merge_parallel.py from {source.name}, Magic's extraction; do not edit\n" + text)
    print(f"{source}: {before} device lines merged into {after}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        sys.exit(1)
