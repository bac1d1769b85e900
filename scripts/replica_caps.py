"""Capacitance of the pulse generator's replica nodes against a quarter of a drawn ring node, in every code.

    python3 scripts/replica_caps.py build/extracted/ring.spice cells/injpulse.spice --ring-gates 110.2 \
        --replica-gates 31.9 31.9

A ring node is its bank (bank_caps.py with 0.94 fF of switch and keeper a plate), its wiring without the
wiring to the bank's plates (node_caps.py), the node side of its keepers and the gates and junctions of the
stage that drives it, the next stage, its tap and the injection switch or its dummy (--ring-gates, in fF,
from the small-signal run that --deck writes). A replica node is its wire estimate, its bank copy and the
n = 8 cell as a capacitor network from the schematic, and the same devices of the quarter stages, its tap
and its dummy (--replica-gates, one for each replica node). MIMs follow the kit's model, and every drain or
source of a bank device on a plate or on the node adds 0.746 fF per um of width (0.94 fF for a 0.84 um
switch and a 0.42 um keeper).
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank_caps  # noqa: E402
import node_caps  # noqa: E402

DEVICE_PER_UM = 0.94e-15 / 1.26
PAIR = 0.94e-15
GROUNDS = ("vss", "vdd", "0")
REPLICA_NODES = ("replica_1", "replica_2")
RING_NODES = ("ring1", "ring2", "ring3")
BIAS_POINTS = (0.2, 0.6, 0.9, 1.2, 1.6)


class ReplicaError(Exception):
    pass


def subcircuit(text, name):
    """(ports, [(name, nodes, model, settings)]) of one subcircuit; capacitors get the model 'capacitor'."""
    found, ports, inside = [], None, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = tokens[1] == name
            if inside:
                ports = [t for t in tokens[2:] if "=" not in t]
            continue
        if keyword == ".ends":
            if inside:
                return ports, found
            continue
        if not inside:
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        settings = {k.lower(): v for k, v in (t.split("=", 1) for t in tokens[1:] if "=" in t)}
        if keyword[0] == "c":
            if len(positional) != 3:
                raise ReplicaError(f"{tokens[0]}: a capacitor needs two nodes and a value")
            found.append((keyword, positional[:2], "capacitor", {"value": positional[2]}))
        elif keyword[0] == "x":
            if len(positional) < 3:
                raise ReplicaError(f"{tokens[0]}: too few nodes")
            found.append((keyword, positional[:-1], positional[-1], settings))
    if ports is None:
        raise ReplicaError(f"subcircuit {name} not found")
    raise ReplicaError(f"subcircuit {name} has no .ends")


def farads(text):
    try:
        return node_caps.value(text)
    except ValueError:
        raise ReplicaError(f"unreadable capacitance {text!r}") from None


def flatten(text, top="injpulse", expand=("injpulse_bank",)):
    """Devices of top with the instances of the expanded subcircuits replaced by their devices."""
    _, devices = subcircuit(text, top)
    flat = []
    for name, nodes, model, settings in devices:
        if model not in expand:
            flat.append((name, nodes, model, settings))
            continue
        ports, inner = subcircuit(text, model)
        if len(ports) != len(nodes):
            raise ReplicaError(f"{name}: {len(nodes)} nodes against {len(ports)} ports of {model}")
        rename = dict(zip(ports, nodes))
        for inner_name, inner_nodes, inner_model, inner_settings in inner:
            local = [rename.get(node, f"{name}_{node}") for node in inner_nodes]
            flat.append((f"{name}_{inner_name}", local, inner_model, inner_settings))
    return flat


def network(devices, node):
    """{(a, b): farads} of the MIMs and capacitors on node and on every plate behind it, with the device strays.

    A plate is a net that a MIM joins to the node or to another plate. Each drain or source of a device on a
    plate, and on the node where the device also touches a plate, adds its width's stray to ground.
    """
    mims = [(n, s) for _, n, m, s in devices if bank_caps.MIM.match(m)]
    plates, grew = set(), True
    while grew:
        grew = False
        for (a, b), _ in mims:
            for near, far in ((a, b), (b, a)):
                if (near == node or near in plates) and far != node and far not in plates and far not in GROUNDS:
                    plates.add(far)
                    grew = True
    inside = plates | {node}
    pairs = {}

    def add(a, b, value):
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value

    for (a, b), settings in mims:
        if a in inside or b in inside:
            add(a, b, bank_caps.mim_value(settings))
    for name, nodes, model, settings in devices:
        if model == "capacitor" and (nodes[0] in inside or nodes[1] in inside):
            add(nodes[0], nodes[1], farads(settings["value"]))
        elif "fet" in model:
            terminals = [nodes[0], nodes[2]]
            if not any(t in plates for t in terminals):
                continue
            try:
                width = float(settings["w"]) * float(settings.get("m", 1))
            except (KeyError, ValueError):
                raise ReplicaError(f"{name}: no readable width") from None
            for terminal in terminals:
                if terminal in inside:
                    add(terminal, "vss", width * DEVICE_PER_UM)
    return pairs, plates


def switched(devices, plates, high):
    """Plates that a switch to vss grounds when the nets in high are high."""
    grounded = set()
    for _, nodes, model, _ in devices:
        if "nfet" in model and nodes[1] in high:
            for near, far in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                if near in plates and far == "vss":
                    grounded.add(near)
    return grounded


def node_capacitance(pairs, node, grounded=()):
    """Capacitance from node to ground with the other nets of pairs left floating, grounded ones held."""
    fixed = set(GROUNDS) | set(grounded)
    nets = sorted({n for pair in pairs for n in pair} - fixed - {node})
    index = {net: k for k, net in enumerate([node] + nets)}
    matrix = np.zeros((len(index), len(index)))
    for (a, b), value in pairs.items():
        if value < 0 or not np.isfinite(value):
            raise ReplicaError(f"capacitance {value} between {a} and {b}")
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += value
                if y in index:
                    matrix[index[x], index[y]] -= value
    if node not in index or matrix[0, 0] <= 0:
        raise ReplicaError(f"no capacitance on {node}")
    if not nets:
        return matrix[0, 0]
    floating = matrix[1:, 1:]
    if np.any(np.diag(floating) <= 0):
        raise ReplicaError("a floating net carries no capacitance")
    return float(matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(floating, matrix[1:, 0]))


def replica_codes(text, node, nsel):
    """Bank copy, n = 8 cell and wire estimate on a replica node in codes 0 to 63, in farads."""
    devices = flatten(text)
    pairs, plates = network(devices, node)
    if not plates:
        raise ReplicaError(f"no bank on {node}")
    table = []
    for code in range(64):
        high = {f"bit{k}" if code >> k & 1 else f"bit{k}_n" for k in range(6)}
        high |= {"nsel"} if nsel else {"nsel_b"}
        table.append(node_capacitance(pairs, node, switched(devices, plates, high)))
    return table


def ring_codes(text, node):
    """Bank, wiring and keepers on a drawn ring node in codes 0 to 63, in farads."""
    table = bank_caps.codes(bank_caps.units(text, node, PAIR))
    parts = bank_caps.devices(text)
    plates = {n[1] for n, m, s in parts if bank_caps.MIM.match(m) and n[0] == node}
    pairs = node_caps.capacitances(text)
    wiring = node_caps.totals(text, [node])[node] - sum(pairs.get((node, plate), 0.0) for plate in plates)
    keepers = 0.0
    for nodes, model, settings in parts:
        if bank_caps.NFET.match(model) and node in (nodes[0], nodes[2]) and {nodes[0], nodes[2]} & plates:
            keepers += float(settings["w"]) * float(settings.get("m", 1)) * DEVICE_PER_UM
    return [value + wiring + keepers for value in table]


def compare(ring, replica):
    """(ratio at code 0, 32, 63, worst ratio over every code) of replica to a quarter of ring."""
    ratios = [r / (q / 4) for r, q in zip(replica, ring)]
    return ratios[0], ratios[32], ratios[63], max(ratios, key=lambda x: abs(x - 1))


def gate_deck(ring_text, replica_text, corner):
    """Small-signal deck of the devices beside the banks on a ring node and on each replica node."""
    def cell(text, name):
        start = text.index(f".subckt {name} ")
        return text[start:text.index(".ends", start)] + ".ends\n"

    sets = {"ring": ["xd B N vdd 0 vbp vbn ring_stage", "xn N B vdd 0 vbp vbn ring_stage", "xt N T vdd 0 ring_tap",
                     "xs N 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58"]}
    _, devices = subcircuit(replica_text, "injpulse")
    for node in REPLICA_NODES:
        lines = ["xd B N vdd 0 vbp vbn injpulse_stage"]
        for name, nodes, model, settings in devices:
            if node not in nodes or model == "capacitor" or name.startswith(("xbank", "xextend")):
                continue
            if model == "injpulse_stage" and nodes[1] == node:
                continue
            known = {node: "N", "vdd": "vdd", "vss": "0", "bias_p": "vbp", "bias_n": "vbn"}
            mapped = [known.get(n, "B" if model == "injpulse_stage" else "T") for n in nodes]
            sizes = " ".join(f"{k}={v}" for k, v in settings.items())
            lines.append(f"{name} {' '.join(mapped)} {model} {sizes}")
        sets[node] = lines
    text = [f"gates {corner}", f".lib {{PDK_ROOT}}/sky130A/libs.tech/ngspice/sky130.lib.spice {corner}",
            cell(ring_text, "ring_stage"), cell(ring_text, "ring_tap"), cell(replica_text, "injpulse_stage"),
            "vdd vdd 0 1.8", "vbp vbp 0 1.0", "vbn vbn 0 0.8"]
    control = [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for k, bias in enumerate(BIAS_POINTS):
        text.append(f"vb{k} b{k} 0 {1.8 - bias}")
        for name, lines in sets.items():
            net = f"{name}_{k}"
            text.append(f"v_{net} {net} 0 dc {bias} ac 1")
            for line in lines:
                tokens = line.split()
                tokens[0] = f"{tokens[0]}_{net}"
                mapping = {"N": net, "B": f"b{k}", "T": f"{net}_t"}
                text.append(" ".join(mapping.get(t, t) for t in tokens))
    for name in sets:
        total = " + ".join(f"-imag(i(v_{name}_{k}))" for k in range(len(BIAS_POINTS)))
        control.append(f"let gates_{name} = ({total}) / {len(BIAS_POINTS)} / (2 * pi * 1meg) * 1e15")
        control.append(f"print gates_{name}")
    return "\n".join(text + control + [".endc", ".end"]) + "\n"


def main():
    arguments = sys.argv[1:]
    if len(arguments) >= 3 and arguments[0] == "--deck":
        ring_text, replica_text = Path(arguments[1]).read_text(), Path(arguments[2]).read_text()
        corner = arguments[3] if len(arguments) > 3 else "tt"
        deck = gate_deck(ring_text, replica_text, corner)
        pdk = Path(__import__("os").environ.get("PDK_ROOT", ""))
        if not (pdk / "sky130A").is_dir():
            raise ReplicaError("PDK_ROOT does not hold sky130A")
        print(deck.replace("{PDK_ROOT}", str(pdk)), end="")
        return
    if len(arguments) != 7 or arguments[2] != "--ring-gates" or arguments[4] != "--replica-gates":
        raise SystemExit(__doc__)
    ring_text, replica_text = Path(arguments[0]).read_text(), Path(arguments[1]).read_text()
    ring_gates = float(arguments[3]) * 1e-15
    replica_gates = dict(zip(REPLICA_NODES, (float(a) * 1e-15 for a in arguments[5:7])))
    tables = [ring_codes(ring_text, node) for node in RING_NODES]
    ring = [sum(values) / len(values) + ring_gates for values in zip(*tables)]
    print(f"ring node, mean of {', '.join(RING_NODES)}: code 0 {ring[0] * 1e15:.1f} fF, code 32 {ring[32] * 1e15:.1f} fF, "
          f"code 63 {ring[63] * 1e15:.1f} fF; a quarter {ring[0] * 0.25e15:.2f}, {ring[32] * 0.25e15:.2f}, "
          f"{ring[63] * 0.25e15:.2f} fF")
    for node in REPLICA_NODES:
        for nsel, label in ((1, "n = 10"), (0, "n = 8")):
            replica = [value + replica_gates[node] for value in replica_codes(replica_text, node, nsel)]
            low, middle, high, worst = compare(ring, replica)
            print(f"{node}, {label}: {replica[0] * 1e15:.2f}, {replica[32] * 1e15:.2f}, {replica[63] * 1e15:.2f} fF, "
                  f"{low:.3f}, {middle:.3f} and {high:.3f} of a quarter at codes 0, 32 and 63, {worst:.3f} at worst")


if __name__ == "__main__":
    try:
        main()
    except (ReplicaError, bank_caps.BankError, ValueError) as error:
        print(f"replica_caps: {error}", file=sys.stderr)
        sys.exit(1)
