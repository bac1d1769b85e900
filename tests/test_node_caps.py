import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import node_caps  # noqa: E402

NETLIST = """.subckt ring a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a vss 2e-15
Cw1 a b 0.5f
c2 b vss 3.0fF
.ends
"""


def test_totals_known_answer():
    found = node_caps.totals(NETLIST, ["a", "b"])
    assert found["a"] == pytest.approx(2.5e-15)
    assert found["b"] == pytest.approx(3.5e-15)


def test_coupling_counts_on_both_nets():
    pairs = node_caps.capacitances(NETLIST)
    assert pairs[("a", "b")] == pytest.approx(pairs[("b", "a")])


def test_missing_net_fails():
    with pytest.raises(ValueError):
        node_caps.totals(NETLIST, ["ring1"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        node_caps.totals("C0 a vss 2x-15\n", ["a"])
    with pytest.raises(ValueError):
        node_caps.totals("C0 a vss\n", ["a"])
