"""Merge the parallel devices of Magic's flat extraction into arrayed devices, for faster simulation.

    python3 scripts/merge_parallel.py [--join-units] EXTRACTED.spice MERGED.spice

Magic draws a multi-finger device as fingers of its own, so the extracted ring holds about 2.4 times the
MOSFETs of its schematic and simulates that much slower. MOSFETs with the same gate, bulk, model, w and l
between the same two nets (either way round) become one device with m and mult equal to their number,
and with each junction's area and perimeter averaged over the fingers, so that the totals are kept. MIM
units with the same plates and size become one arrayed unit.

The band bank's identical units each have a plate of their own, which no other device shares, so their
devices are not parallel as drawn. With --join-units, internal nets whose devices connect the same other
nets in the same way (the units of one bit in one bank) are first joined into one plate node. Their
capacitors to other nets are summed, and those between two plates of the same group, which always carry
the same voltage, are dropped; the units' devices then merge as above. signoff refuses such a netlist as
the ring's extraction, because it then has fewer nets than the schematic, so make extracted leaves the
plates apart. Every other capacitor and device is copied as it is. The output is generated: it is remade
from Magic's extraction and never edited.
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


def signature(net, line):
    """How one device line touches net, with net itself written as '*'."""
    _, nodes, model, settings = parse_device(line)
    nodes = ["*" if node == net else node for node in nodes]
    if MOSFET.match(model) and len(nodes) == 4:
        nodes = [tuple(sorted((nodes[0], nodes[2]))), nodes[1], nodes[3]]
    sizes = tuple(sorted((key, value) for key, value in settings.items() if key not in JUNCTION))
    return (model, tuple(nodes), sizes)


def join_plates(lines):
    """The lines of one subcircuit with every group of alike internal nets joined into its first net.

    Two internal nets are alike when the devices on each connect the same other nets in the same way;
    no device may touch two nets of a group. The capacitors of a group are summed by the pair of nets
    they join, and those within a group are dropped.
    """
    ports = set(lines[0].split()[2:])
    touching = {}
    for line in lines[1:]:
        if line.split() and line.split()[0].lower().startswith("x"):
            _, nodes, _, _ = parse_device(line)
            for node in set(nodes):
                touching.setdefault(node, []).append(line)
    alike = {}
    for net, devices in touching.items():
        if net not in ports:
            alike.setdefault(tuple(sorted(signature(net, line) for line in devices)), []).append(net)
    rename = {}
    for nets in alike.values():
        if len(nets) < 2:
            continue
        group = set(nets)
        if any(len(group & set(parse_device(line)[1])) > 1 for net in nets for line in touching[net]):
            continue
        for net in nets[1:]:
            rename[net] = nets[0]
    if not rename:
        return lines

    joined, summed = [], {}
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head.startswith("x"):
            _, nodes, _, _ = parse_device(line)
            line = " ".join([tokens[0]] + [rename.get(node, node) for node in nodes] + tokens[1 + len(nodes):])
        elif head.startswith("c"):
            if len(tokens) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            first, second = rename.get(tokens[1], tokens[1]), rename.get(tokens[2], tokens[2])
            if (first, second) != (tokens[1], tokens[2]):
                if first != second:
                    pair = tuple(sorted((first, second)))
                    if pair not in summed:
                        summed[pair] = [tokens[0], 0.0]
                        joined.append(pair)
                    summed[pair][1] += farads(tokens[3])
                continue
        joined.append(line)
    return [f"{summed[item][0]} {item[0]} {item[1]} {summed[item][1]:.6g}" if isinstance(item, tuple) else item
            for item in joined]


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fapn]?)F?", text)
    if match is None:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match[1]) * {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}.get(match[2], 1.0)


def subcircuits(text, join):
    """The logical lines, with each subcircuit's alike internal nets joined if asked."""
    lines, body = [], None
    for line in logical_lines(text):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if body is not None:
                raise NetlistError("subcircuit inside a subcircuit")
            body = [line]
        elif head == ".ends":
            if body is None:
                raise NetlistError(".ends without .subckt")
            lines += (join_plates(body) if join else body) + [line]
            body = None
        elif body is not None:
            body.append(line)
        else:
            lines.append(line)
    if body is not None:
        raise NetlistError("subcircuit has no .ends")
    return lines


def merge(text, join=False):
    """The merged netlist, and the number of device lines before and after."""
    out, groups, order = [], {}, []
    inside = False
    before = after = 0
    for line in subcircuits(text, join):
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
    arguments = sys.argv[1:]
    join = "--join-units" in arguments
    if join:
        arguments.remove("--join-units")
    if len(arguments) != 2:
        raise SystemExit(__doc__)
    source, target = Path(arguments[0]), Path(arguments[1])
    text, before, after = merge(source.read_text(), join)
    target.write_text(f"* generated by scripts/merge_parallel.py from {source.name}, Magic's extraction; do not edit\n" + text)
    print(f"{source}: {before} device lines merged into {after}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        sys.exit(1)
