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
