import json
import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import replica_caps  # noqa: E402
from injpulse import BenchError, bank_weight, code_table, end_bands, plan  # noqa: E402

# replica subcircuit in injpulse, ring subcircuit it copies, and whether the copy is the stage's scaled copy.
# the replica inverter is a quarter of the ring's, so the replica node is a quarter of a ring node with the
# bank copy (checked against the drawn ring below). its starving devices are larger than a quarter, so that
# each replica delay is a fixed share of a ring stage delay that leaves room for the pulse's gates.
COPIES = [("injpulse_stage", "ring_stage", True), ("injpulse_tap", "ring_tap", False)]
STAGE_SCALE = {"xstarvep": Fraction(3, 8), "xstarven": Fraction(3, 8), "xp": Fraction(1, 4), "xn": Fraction(1, 4)}
RING_NODE = json.loads((Path(__file__).resolve().parent / "cases" / "ring_node_caps.json").read_text())
COMPARED = ("w", "l", "nf", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return text
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and devices of every subcircuit, each device as (nodes, model, parameters)."""
    result, current = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            result[current] = ([t for t in tokens[2:] if "=" not in t], {})
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xc":
            positional = [t for t in tokens[1:] if "=" not in t]
            settings = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            if keyword[0] == "x":
                if len(positional) < 3:
                    raise NetlistError(f"{tokens[0]}: too few nodes")
                nodes, model = positional[:-1], positional[-1]
            else:
                if len(positional) != 3:
                    raise NetlistError(f"{tokens[0]}: a capacitor needs two nodes and a value")
                nodes, model, settings = positional[:2], "capacitor", {"value": positional[2]}
            result[current][1][tokens[0].lower()] = (nodes, model, {k.lower(): number(v) for k, v in settings.items()})
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return result


def differences(original, copy, multiplicity=None):
    """Every way in which copy differs from original, device for device.

    multiplicity maps a device to the number of the original's devices that it stands for: its m and
    mult, or a capacitor's value, are that many times the original's.
    """
    multiplicity = multiplicity or {}
    original_ports, original_devices = original
    copy_ports, copy_devices = copy
    found = []
    if len(original_ports) != len(copy_ports):
        found.append(f"{len(copy_ports)} ports against {len(original_ports)}")
    rename = dict(zip(copy_ports, original_ports))
    # wire loads are not copied: the ring's are drawn and extracted, the replica's are its own estimate
    original_devices = {name: device for name, device in original_devices.items() if not name.startswith("cw_")}
    copy_devices = {name: device for name, device in copy_devices.items() if not name.startswith("cw_")}
    for name in sorted(set(original_devices) | set(copy_devices)):
        if name not in copy_devices or name not in original_devices:
            found.append(f"{name}: present in one subcircuit only")
            continue
        nodes, model, settings = original_devices[name]
        copy_nodes, copy_model, copy_settings = copy_devices[name]
        if model != copy_model:
            found.append(f"{name}: model {copy_model} against {model}")
        if [rename.get(node, node) for node in copy_nodes] != nodes:
            found.append(f"{name}: nodes {copy_nodes} against {nodes}")
        scale = multiplicity.get(name, 1)
        for key in COMPARED:
            if settings.get(key) != copy_settings.get(key):
                found.append(f"{name}: {key} = {copy_settings.get(key)} against {settings.get(key)}")
        if "value" in settings:
            value, copy_value = settings["value"], copy_settings.get("value")
            if isinstance(value, str) or isinstance(copy_value, str):
                same = value == copy_value and scale == 1
            else:
                same = copy_value == pytest.approx(value * scale, rel=1e-9, abs=0)
            if not same:
                found.append(f"{name}: value = {copy_value} against {value} times {scale}")
        if model == "capacitor":
            continue
        for key in ("m", "mult"):
            expected = settings.get(key, 1.0) * scale
            if copy_settings.get(key, 1.0) != expected:
                found.append(f"{name}: {key} = {copy_settings.get(key, 1.0)} against {expected}")
        if copy_settings.get("m", 1.0) != copy_settings.get("mult", 1.0):
            found.append(f"{name}: m and mult differ")
    return found


def scaled(subcircuit, factors):
    """The copy of a subcircuit with each device scaled by its factor (a Fraction, by device name).

    A MOSFET of several fingers keeps its finger width and takes that share of its fingers, or of twice as
    many fingers of half the width where the share is not whole. One of a single finger is that much as wide,
    but no narrower than 0.42 um. Its junctions are those of its fingers, 0.29 um of diffusion beside each,
    with the end diffusions as sources. A MIM unit is that much as long.
    """
    ports, devices = subcircuit
    result = {}
    for name, (nodes, model, settings) in devices.items():
        settings = dict(settings)
        factor = factors[name]
        if "fet" in model:
            fingers = settings.get("nf", 1.0)
            if fingers > 1:
                finger = settings["w"] / fingers
                share = Fraction(int(fingers)) * factor
                if share.denominator == 2:
                    finger, share = finger / 2, share * 2
                if share.denominator != 1:
                    raise NetlistError(f"{name}: {fingers:g} fingers do not scale by {factor}")
                fingers = int(share)
                settings["w"] = finger * fingers
                if fingers > 1:
                    settings["nf"] = fingers
                else:
                    settings.pop("nf")
            else:
                finger = settings["w"] = max(settings["w"] * float(factor), 0.42)
            drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
            sources = fingers - drains + 1 if fingers % 2 == 0 else drains
            for key, count in (("ad", drains), ("as", sources)):
                settings[key] = round(count * finger * 0.29, 4)
            for key, count in (("pd", drains), ("ps", sources)):
                settings[key] = round(count * 2 * (finger + 0.29), 4)
        elif "cap_mim" in model:
            settings["l"] = settings["l"] * float(factor)
        result[name] = (nodes, model, settings)
    return ports, result


def quarter(subcircuit):
    return scaled(subcircuit, {name: Fraction(1, 4) for name in subcircuit[1]})


def stage_copy(subcircuit):
    return scaled(subcircuit, STAGE_SCALE)


def read(name):
    path = CELLS / f"{name}.spice"
    if not path.exists():
        raise NetlistError(f"{path} is missing")
    return subcircuits(path.read_text())


def pair(replica_name, ring_name, replica_text=None):
    ring = read("ring")
    replica = subcircuits(replica_text) if replica_text is not None else read("injpulse")
    for name, table in ((ring_name, ring), (replica_name, replica)):
        if name not in table:
            raise NetlistError(f"subcircuit {name} not found")
        if not table[name][1]:
            raise NetlistError(f"subcircuit {name} holds no devices")
    return ring[ring_name], replica[replica_name]


@pytest.mark.parametrize("replica_name, ring_name, scaled", COPIES)
def test_replica_matches_the_ring_device_for_device(replica_name, ring_name, scaled):
    original, copy = pair(replica_name, ring_name)
    if scaled:
        original = stage_copy(original)
    assert differences(original, copy) == []


def test_quarter_scale():
    ports = ["in", "out"]
    devices = {"xa": (["out", "in", "top", "vdd"], "sky130_fd_pr__pfet_01v8", {"w": 168.0, "l": 0.5, "nf": 28.0}),
               "xb": (["out", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8", {"w": 16.0, "l": 0.15, "nf": 4.0}),
               "xc": (["out", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8", {"w": 2.52, "l": 0.15}),
               "xd": (["out", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8", {"w": 0.84, "l": 0.15}),
               "xe": (["out", "vss"], "sky130_fd_pr__cap_mim_m3_1", {"w": 2.0, "l": 4.0, "m": 8.0, "mult": 8.0})}
    _, scaled = quarter((ports, devices))
    assert scaled["xa"][2] == {"w": 42.0, "l": 0.5, "nf": 7.0, "ad": 6.96, "as": 6.96, "pd": 50.32, "ps": 50.32}
    assert scaled["xb"][2] == {"w": 4.0, "l": 0.15, "ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58}
    assert scaled["xc"][2]["w"] == pytest.approx(0.63) and scaled["xc"][2]["pd"] == pytest.approx(1.84)
    assert scaled["xd"][2]["w"] == 0.42
    assert scaled["xe"][2] == {"w": 2.0, "l": 1.0, "m": 8.0, "mult": 8.0}
    with pytest.raises(NetlistError):
        quarter((ports, {"xf": (["out", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8", {"w": 5.0, "l": 0.15, "nf": 5.0})}))


def test_scale_by_half_fingers():
    ports = ["in", "out"]
    devices = {"xa": (["out", "in", "top", "vdd"], "sky130_fd_pr__pfet_01v8", {"w": 105.0, "l": 0.35, "nf": 12.0}),
               "xb": (["out", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8", {"w": 42.0, "l": 0.35, "nf": 8.0})}
    _, copy = scaled((ports, devices), {"xa": Fraction(7, 24), "xb": Fraction(5, 16)})
    assert copy["xa"][2] == {"w": 30.625, "l": 0.35, "nf": 7, "ad": 5.075, "as": 5.075, "pd": 37.32, "ps": 37.32}
    assert copy["xb"][2]["w"] == pytest.approx(13.125) and copy["xb"][2]["nf"] == 5
    _, copy = scaled((ports, devices), {"xa": Fraction(1, 3), "xb": Fraction(3, 8)})
    assert copy["xa"][2]["w"] == pytest.approx(35.0) and copy["xa"][2]["nf"] == 4 and copy["xb"][2]["nf"] == 3
    with pytest.raises(NetlistError):
        scaled((ports, devices), {"xa": Fraction(1, 5), "xb": Fraction(1, 4)})


def test_a_changed_width_is_caught():
    text = (CELLS / "injpulse.spice").read_text()
    stage = text[text.index(".subckt injpulse_stage"):]
    stage = stage[:stage.index(".ends") + 5]
    changed = re.sub(r"^(xstarvep \S+ \S+ \S+ \S+ \S+ w=)\d+", r"\g<1>7", stage, count=1, flags=re.M)
    assert changed != stage
    original, copy = pair("injpulse_stage", "ring_stage", text.replace(stage, changed))
    found = differences(stage_copy(original), copy)
    assert len(found) == 1 and found[0].startswith("xstarvep: w = 7")


def test_a_swapped_node_is_caught():
    text = (CELLS / "injpulse.spice").read_text()
    swapped = text.replace("xn out in bottom vss", "xn in out bottom vss", 1)
    assert swapped != text
    original, copy = pair("injpulse_stage", "ring_stage", swapped)
    assert any(line.startswith("xn: nodes") for line in differences(stage_copy(original), copy))


def test_a_wrong_multiplicity_is_caught():
    original, copy = pair("injpulse_stage", "ring_stage")
    assert any("mult" in line for line in differences(stage_copy(original), copy, {"xn": 2}))


def test_a_full_size_copy_is_caught():
    original, copy = pair("injpulse_stage", "ring_stage")
    found = differences(original, copy)
    assert "xn: w = 8.0 against 32.0" in found and "xstarvep: nf = 9.0 against 12.0" in found


def test_a_dropped_device_is_caught():
    text = (CELLS / "injpulse.spice").read_text()
    stage = text[text.index(".subckt injpulse_stage"):]
    line = next(row for row in stage.splitlines() if row.startswith("xn "))
    original, copy = pair("injpulse_stage", "ring_stage", text.replace(line + "\n", "", 1))
    assert differences(stage_copy(original), copy) == ["xn: present in one subcircuit only"]


# replica node against a quarter of the drawn ring node
def replica_node(text, node, nsel):
    gates = RING_NODE["replica_gates_ff"][node] * 1e-15
    return [value + gates for value in replica_caps.replica_codes(text, node, nsel)]


def quarter_ring():
    fixed, weights = RING_NODE["code0_ff"], RING_NODE["bit_weights_ff"]
    return [(fixed + sum(w for k, w in enumerate(weights) if code >> k & 1)) * 0.25e-15 for code in range(64)]


@pytest.mark.parametrize("node", replica_caps.REPLICA_NODES)
def test_replica_node_is_a_quarter_of_the_ring_node(node):
    replica = replica_node((CELLS / "injpulse.spice").read_text(), node, nsel=1)
    ratios = np.array(replica) / np.array(quarter_ring())
    assert list(ratios[[0, 32, 63]]) == pytest.approx([1, 1, 1], abs=0.03)
    assert np.all(np.abs(ratios - 1) < 0.05)
    assert np.all(np.diff(replica) > 0)


def test_a_doubled_bank_unit_is_caught():
    text = (CELLS / "injpulse.spice").read_text()
    changed = text.replace("xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=4", "xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=8", 1)
    assert changed != text
    ratios = np.array(replica_node(changed, "replica_1", 1)) / np.array(quarter_ring())
    assert ratios[63] > 1.1 and ratios[0] == pytest.approx(np.array(replica_node(text, "replica_1", 1))[0] / quarter_ring()[0], abs=0.01)


def test_series_capacitors_known_answer():
    pairs = {("a", "m"): 3e-15, ("m", "vss"): 6e-15, ("a", "vss"): 1e-15}
    assert replica_caps.node_capacitance(pairs, "a") == pytest.approx(3e-15)
    assert replica_caps.node_capacitance(pairs, "a", grounded={"m"}) == pytest.approx(4e-15)


def test_a_switched_plate_follows_its_bit():
    text = (".subckt injpulse\nxb r vdd vss b5 b4 b3 b2 b1 b0 b5n b4n b3n b2n b1n b0n injpulse_bank\n.ends\n"
            ".subckt injpulse_bank node vdd vss bit5 bit4 bit3 bit2 bit1 bit0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n\n"
            "xcap node plate sky130_fd_pr__cap_mim_m3_1 w=2 l=4\n"
            "xswitch plate bit5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
            "cw_plate plate vss 2f\n.ends\n")
    devices = replica_caps.flatten(text)
    pairs, plates = replica_caps.network(devices, "r")
    mim = 2e-15 * 8 + 0.19e-15 * 12
    stray = 2e-15 + 0.84 * replica_caps.DEVICE_PER_UM
    assert plates == {"xb_plate"}
    assert replica_caps.switched(devices, plates, {"b5"}) == {"xb_plate"}
    assert replica_caps.switched(devices, plates, {"b4"}) == set()
    off = replica_caps.node_capacitance(pairs, "r")
    on = replica_caps.node_capacitance(pairs, "r", {"xb_plate"})
    assert on == pytest.approx(mim) and off == pytest.approx(mim * stray / (mim + stray))


@pytest.mark.parametrize("text", [
    ".subckt injpulse_bank node vss\nxcap node plate sky130_fd_pr__cap_mim_m3_1 w=2\n.ends\n",
    ".subckt injpulse_bank node vss\ncw node plate 2q\n.ends\n",
    ".subckt injpulse_bank node vss\nxcap node plate sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n",
])
def test_a_garbled_bank_fails(text):
    with pytest.raises((replica_caps.ReplicaError, replica_caps.bank_caps.BankError)):
        devices = replica_caps.subcircuit(text, "injpulse_bank")[1]
        replica_caps.node_capacitance(replica_caps.network(devices, "node")[0], "node")


# end bands of the injpulse bench
def table(first, last):
    return {code: float(first + (last - first) * code / 63) for code in range(64)}


def test_end_bands_known_answer():
    measured = table(2.0e9, 0.6e9)
    codes = [c for c in measured if 0.96e9 <= measured[c] <= 1.04e9]
    assert end_bands(measured, 1.0e9) == (min(codes), max(codes))
    assert end_bands(measured, 1.0e9)[0] < end_bands(measured, 1.0e9)[1]


def test_end_bands_at_the_ends_of_the_bank():
    assert end_bands(table(1.02e9, 0.5e9), 1.0e9)[0] == 0
    assert end_bands(table(2.0e9, 0.97e9), 1.0e9)[1] == 63


@pytest.mark.parametrize("measured", [{}, {0: 2e9, 63: float("nan")}, {0: 2e9, 40: 1e9}, {0: 2.0e9, 1: 1.9e9, 63: 0.6e9}])
def test_end_bands_of_garbled_input_fail(measured):
    with pytest.raises(BenchError):
        end_bands(measured, 1.0e9)

# codes placed between the measured ones by bank weight
def straight(first, last, codes):
    top = bank_weight(63)
    return {code: float(1 / (1 / first + (1 / last - 1 / first) * bank_weight(code) / top)) for code in codes}


def test_code_table_known_answer():
    measured = straight(2.0e9, 0.6e9, (0, 63))
    table = code_table(measured)
    assert table == pytest.approx(straight(2.0e9, 0.6e9, range(64)), rel=1e-12)
    assert table[3] > table[4] and table[3] - table[4] < table[2] - table[3]
    bent = {**measured, 32: 1.0e9}
    assert code_table(bent)[32] == pytest.approx(1.0e9) and code_table(bent)[16] > table[16]


def test_plan_places_the_chosen_band_nearest_the_target():
    measured = straight(2.0e9, 0.6e9, (0, 32, 63))
    table = code_table(measured)
    rings = {name: code for name, _, code, _, _ in plan(measured)}
    assert abs(table[rings["n10"]] - 1.0e9) <= min(abs(f - 1.0e9) for f in table.values())
    assert rings["n10_low"] < rings["n10"] < rings["n10_high"] < rings["n8"]
    assert table[rings["n10_low"]] <= 1.04e9 < table[rings["n10_low"] - 1]
    assert table[rings["n8_high"]] >= 0.768e9 > table[rings["n8_high"] + 1]


@pytest.mark.parametrize("measured", [{0: 2e9}, {0: 2e9, 63: -1.0}, {0: 2e9, 32: 0.5e9, 63: 0.6e9}, {0: 2e9, 63: 0.6e9, 5: 7}])
def test_code_table_of_garbled_input_fails(measured):
    with pytest.raises(BenchError):
        code_table(measured)


def test_a_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        pair("injpulse_stage", "ring_stage", ".subckt injpulse vdd vss\n.ends\n")


def test_an_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError):
        subcircuits(".subckt injpulse_stage in out\nxn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_numbers_with_suffixes():
    assert number("2f") == pytest.approx(2e-15)
    assert number("84") == 84.0
    assert number("1.5meg") == pytest.approx(1.5e6)
    assert number("{8f+cnode_extra}") == "{8f+cnode_extra}"
