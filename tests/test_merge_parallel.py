import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_parallel.py"
spec = importlib.util.spec_from_file_location("merge_parallel", SCRIPT)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

FINGERS = """.subckt cell a b vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.7 ps=7 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 b a sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 vss a vss sky130_fd_pr__res_high_po_0p35 l=12
C0 a b 1e-15
C1 a b 1e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def settings(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_fingers_become_one_arrayed_device_with_their_junctions_kept():
    text, before, after = merge_parallel.merge(FINGERS)
    assert (before, after) == (7, 5)
    first = devices(text)["X0"]
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = settings(first)
    # X1 is drawn the other way round: its as lies on a and its ad on b
    assert float(values["ad"]) == pytest.approx((0.1 + 0.7) / 2)
    assert float(values["as"]) == pytest.approx((0.3 + 0.5) / 2)
    assert float(values["pd"]) == pytest.approx((1 + 7) / 2)
    assert float(values["ps"]) == pytest.approx((3 + 5) / 2)
    assert values["m"] == values["mult"] == "2"


def test_other_width_plate_order_resistors_and_capacitors_stay_apart():
    text, _, _ = merge_parallel.merge(FINGERS)
    rows = devices(text)
    assert sorted(rows) == ["X0", "X2", "X3", "X5", "X6"]
    assert "m" not in settings(rows["X2"]) and settings(rows["X2"])["w"] == "2"
    mims = [rows[name] for name in ("X3", "X5")]
    assert [(row[1], row[2], settings(row).get("m")) for row in mims] == [("a", "b", "2"), ("b", "a", None)]
    assert "res_high_po" in " ".join(rows["X6"])
    assert text.count("\nC") == 2


def test_an_arrayed_device_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(FINGERS.replace("w=2 l=0.15", "w=2 l=0.15 m=2"))


def test_a_missing_end_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(FINGERS.replace(".ends cell\n", ""))


def test_a_garbled_junction_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(FINGERS.replace("ad=0.5", "ad=half"))


UNITS = """.subckt bank node vss bit bit_n other other_n
X0 node p1 sky130_fd_pr__cap_mim_m3_1 l=4 w=2
X1 p1 bit vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 node bit_n p1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 node p2 sky130_fd_pr__cap_mim_m3_1 l=4 w=2
X4 vss bit p2 vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X5 p2 bit_n node vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 node p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=2
X7 p3 other vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X8 node other_n p3 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 p1 vss 1f
C1 vss p2 2.5f
C2 p1 p2 0.5f
C3 p1 node 1f
C4 p2 node 1.5f
C5 p3 vss 4f
C6 p2 p3 0.25f
C7 p1 p3 0.5f
.ends bank
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            found[tuple(sorted((first, second)))] = merge_parallel.farads(value)
    return found


def test_units_of_one_bit_join_on_one_plate_with_their_capacitances_summed():
    text, before, after = merge_parallel.merge(UNITS, join=True)
    assert (before, after) == (9, 6)
    rows = devices(text)
    assert rows["X0"][1:3] == ["node", "p1"] and settings(rows["X0"])["m"] == "2"
    assert settings(rows["X1"])["m"] == "2" and settings(rows["X2"])["m"] == "2"
    assert "p2" not in text
    found = capacitors(text)
    assert found[("p1", "vss")] == pytest.approx(3.5e-15)
    assert found[("node", "p1")] == pytest.approx(2.5e-15)
    assert found[("p1", "p3")] == pytest.approx(0.75e-15)
    assert ("p1", "p1") not in found and len(found) == 4


def test_a_unit_of_another_bit_keeps_its_own_plate():
    text, _, _ = merge_parallel.merge(UNITS, join=True)
    rows = devices(text)
    assert rows["X6"][1:3] == ["node", "p3"] and "m" not in settings(rows["X6"])
    assert rows["X7"][1:3] == ["p3", "other"]
    assert capacitors(text)[("p3", "vss")] == pytest.approx(4e-15)


def test_the_order_of_the_units_does_not_change_the_sums():
    lines = UNITS.splitlines()
    swapped = "\n".join([lines[0]] + lines[4:7] + lines[1:4] + lines[7:]) + "\n"
    text, _, _ = merge_parallel.merge(swapped, join=True)
    found = capacitors(text)
    assert found[("p2", "vss")] == pytest.approx(3.5e-15) and found[("node", "p2")] == pytest.approx(2.5e-15)
    assert "p1" not in text


def test_ports_are_never_joined():
    text, _, _ = merge_parallel.merge(UNITS.replace(".subckt bank node vss", ".subckt bank node vss p1 p2"), join=True)
    assert "p1" in text and "p2" in text
    assert capacitors(text)[("p1", "p2")] == pytest.approx(0.5e-15)


def test_nets_joined_by_a_device_stay_apart():
    text, _, _ = merge_parallel.merge(UNITS.replace("C0 p1 vss", "X9 p1 p2 sky130_fd_pr__res_high_po_0p35 l=2\nC0 p1 vss"), join=True)
    assert "p2" in text and capacitors(text)[("p1", "p2")] == pytest.approx(0.5e-15)


def test_a_garbled_capacitance_on_a_joined_plate_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(UNITS.replace("C1 vss p2 2.5f", "C1 vss p2 lots"), join=True)


def test_units_stay_apart_unless_asked():
    text, before, after = merge_parallel.merge(UNITS)
    assert (before, after) == (9, 9)
    assert "p2" in text and capacitors(text)[("p1", "p2")] == pytest.approx(0.5e-15)
