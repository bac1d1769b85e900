import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bank_caps.py"
spec = importlib.util.spec_from_file_location("bank_caps", SCRIPT)
bank_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bank_caps)

UNIT = 2 * 2 * 4 * 1e-15 + 0.19 * 2 * (2 + 4) * 1e-15
SMALL = 2 * 2 * 2 * 1e-15 + 0.19 * 2 * (2 + 2) * 1e-15


def cell(plate, bit, size="w=2 l=4", node="n"):
    return [f"X{plate}c {node} {plate} sky130_fd_pr__cap_mim_m3_1 {size}",
            f"X{plate}s {plate} {bit} vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
            f"X{plate}k {plate} {bit}_n {node} vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]


def bank(extra=()):
    lines = [".subckt ring n vss"]
    lines += cell("p3a", "bit3") + cell("p3b", "bit3") + cell("p2", "bit2")
    for k in range(4):
        lines += cell(f"p4{k}", "bit4")
    for k in range(8):
        lines += cell(f"p5{k}", "bit5")
    lines += cell("p1", "bit1", "w=2 l=2") + cell("p0", "bit0", "w=2 l=2")
    lines += ["Xp0d p0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2"]
    lines += ["C1 p2 vss 1f", "C2 p2 n 0.5f", "C3 p3a p3b 0.7f", "C4 p3a p2 0.3f"]
    return "\n".join(lines + list(extra) + [".ends"]) + "\n"


def by_bit(found):
    table = {}
    for bit, on, off in found:
        table.setdefault(bit, []).append((on, off))
    return table


def test_a_unit_in_series_with_its_plate_stray():
    table = by_bit(bank_caps.units(bank(), "n", 1e-15))
    on, off = table["bit2"][0]
    assert on == pytest.approx(UNIT + 0.5e-15)
    stray = 1e-15 + 1e-15 + 0.3e-15
    assert off == pytest.approx(on * stray / (on + stray))


def test_wiring_between_plates_of_one_bit_carries_no_charge():
    table = by_bit(bank_caps.units(bank(), "n", 1e-15))
    assert [on for on, _ in table["bit3"]] == pytest.approx([UNIT, UNIT])
    # p3a also couples to the bit 2 plate, which counts
    offs = sorted(off for _, off in table["bit3"])
    assert offs[0] == pytest.approx(UNIT * 1e-15 / (UNIT + 1e-15))
    assert offs[1] == pytest.approx(UNIT * 1.3e-15 / (UNIT + 1.3e-15))


def test_a_divided_cell_counts_its_divider_as_stray():
    on, off = by_bit(bank_caps.units(bank(), "n", 1e-15))["bit0"][0]
    assert on == pytest.approx(SMALL)
    assert off == pytest.approx(SMALL * (SMALL + 1e-15) / (2 * SMALL + 1e-15))


def test_codes_switch_their_own_bits():
    found = bank_caps.units(bank(), "n", 0.0)
    table = bank_caps.codes(found)
    weights = by_bit(found)
    assert table[4] - table[0] == pytest.approx(sum(on - off for on, off in weights["bit2"]))
    assert table[32] - table[0] == pytest.approx(sum(on - off for on, off in weights["bit5"]))
    assert table[63] == pytest.approx(sum(on for _, on, _ in found))
    assert table[1] - table[0] < table[2] - table[0] < table[4] - table[0]


def test_a_plate_without_its_switch_fails():
    text = bank().replace("Xp2s p2 bit2 vss vss", "Xp2s p2 bit2 n vss")
    with pytest.raises(bank_caps.BankError):
        bank_caps.units(text, "n", 0.0)


def test_a_missing_bit_fails():
    text = "\n".join(line for line in bank().splitlines() if not line.startswith("Xp1")) + "\n"
    with pytest.raises(bank_caps.BankError):
        bank_caps.codes(bank_caps.units(text, "n", 0.0))


def test_a_node_without_a_bank_fails():
    with pytest.raises(bank_caps.BankError):
        bank_caps.units(bank(), "vss", 0.0)


def test_a_garbled_capacitance_fails():
    with pytest.raises(ValueError):
        bank_caps.units(bank().replace("C1 p2 vss 1f", "C1 p2 vss onef"), "n", 0.0)
