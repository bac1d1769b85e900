import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

# replica subcircuit in injpulse, ring subcircuit it copies, and whether the copy is at a quarter scale.
# the replica stages and bank are, so that a replica node takes a quarter of a ring node's charge at the
# same delay, which keeps the generator's power within its budget.
COPIES = [("injpulse_stage", "ring_stage", True), ("injpulse_bank", "ring_bank", True),
          ("injpulse_tap", "ring_tap", False)]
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


def quarter(subcircuit):
    """The quarter-scale copy of a subcircuit.

    A MOSFET of several fingers keeps its finger width and a quarter of its fingers, and one of a single
    finger is a quarter as wide, but no narrower than 0.42 um. Its junctions are those of its fingers,
    0.29 um of diffusion beside each, with the end diffusions as sources. A MIM unit is a quarter as long.
    """
    ports, devices = subcircuit
    scaled = {}
    for name, (nodes, model, settings) in devices.items():
        settings = dict(settings)
        if "fet" in model:
            fingers = settings.get("nf", 1.0)
            if fingers > 1:
                if fingers % 4:
                    raise NetlistError(f"{name}: {fingers:g} fingers do not divide by 4")
                finger = settings["w"] / fingers
                fingers /= 4
                settings["w"] = finger * fingers
                if fingers > 1:
                    settings["nf"] = fingers
                else:
                    settings.pop("nf")
            else:
                finger = settings["w"] = max(settings["w"] / 4, 0.42)
            drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
            sources = fingers - drains + 1 if fingers % 2 == 0 else drains
            for key, count in (("ad", drains), ("as", sources)):
                settings[key] = round(count * finger * 0.29, 4)
            for key, count in (("pd", drains), ("ps", sources)):
                settings[key] = round(count * 2 * (finger + 0.29), 4)
        elif "cap_mim" in model:
            settings["l"] = settings["l"] / 4
        scaled[name] = (nodes, model, settings)
    return ports, scaled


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
        original = quarter(original)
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
        quarter((ports, {"xf": (["out", "in", "vss", "vss"], "sky130_fd_pr__nfet_01v8", {"w": 6.0, "l": 0.15, "nf": 6.0})}))


def test_a_changed_width_is_caught():
    text = (CELLS / "injpulse.spice").read_text()
    stage = text[text.index(".subckt injpulse_stage"):]
    stage = stage[:stage.index(".ends") + 5]
    changed = re.sub(r"^(xstarvep \S+ \S+ \S+ \S+ \S+ w=)\d+", r"\g<1>7", stage, count=1, flags=re.M)
    assert changed != stage
    original, copy = pair("injpulse_stage", "ring_stage", text.replace(stage, changed))
    found = differences(quarter(original), copy)
    assert len(found) == 1 and found[0].startswith("xstarvep: w = 7")


def test_a_swapped_node_is_caught():
    text = (CELLS / "injpulse.spice").read_text()
    swapped = text.replace("xn out in bottom vss", "xn in out bottom vss", 1)
    assert swapped != text
    original, copy = pair("injpulse_stage", "ring_stage", swapped)
    assert any(line.startswith("xn: nodes") for line in differences(quarter(original), copy))


def test_a_wrong_multiplicity_is_caught():
    original, copy = pair("injpulse_bank", "ring_bank")
    assert any("mult" in line for line in differences(quarter(original), copy, {"xcap5": 2}))


def test_a_full_size_copy_is_caught():
    original, copy = pair("injpulse_stage", "ring_stage")
    found = differences(original, copy)
    assert "xn: w = 8.0 against 32.0" in found and "xstarvep: nf = 3.0 against 12.0" in found


def test_a_dropped_device_is_caught():
    text = (CELLS / "injpulse.spice").read_text()
    bank = text[text.index(".subckt injpulse_bank"):]
    line = next(row for row in bank.splitlines() if row.startswith("xkeeper5 "))
    original, copy = pair("injpulse_bank", "ring_bank", text.replace(line + "\n", "", 1))
    assert differences(quarter(original), copy) == ["xkeeper5: present in one subcircuit only"]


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
