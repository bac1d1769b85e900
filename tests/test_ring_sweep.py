import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402


def pwl_level(line, time):
    """Value of an ngspice pwl source line at a time, between its points by straight lines."""
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_pair_overlap_known_answer():
    assert ring.pair_overlap((1.00e9, 1.10e9), (0.95e9, 1.05e9)) == pytest.approx(0.05 / 1.025 * 100)


def test_pair_overlap_of_a_swapped_pair_is_negative():
    assert ring.pair_overlap((0.95e9, 1.05e9), (1.00e9, 1.10e9)) == pytest.approx(-0.05 / 1.025 * 100)


def test_pair_overlap_of_a_pair_apart_is_negative():
    assert ring.pair_overlap((1.10e9, 1.20e9), (0.95e9, 1.05e9)) < 0


@pytest.mark.parametrize("faster, slower", [((1.0e9, float("nan")), (0.9e9, 1.0e9)), ((1.0e9, 0.9e9), (0.9e9, 1.0e9)),
                                            ((0.0, 1.0e9), (0.9e9, 1.0e9))])
def test_pair_overlap_of_garbled_ranges_fails(faster, slower):
    with pytest.raises(ring.BenchError):
        ring.pair_overlap(faster, slower)


@pytest.mark.parametrize("shifts, worst", [((0.10, 0.05), 0), ((0.05, 0.10), 1)])
def test_least_overlap_picks_the_worst_pair_in_both_orders(shifts, worst):
    ranges = {0: (1.20e9, 1.32e9)}
    for code, shift in enumerate(shifts, 1):
        low, high = ranges[code - 1]
        ranges[code] = (low * (1 - shift), high * (1 - shift))
    amount, code = ring.least_overlap(ranges)
    assert code == worst
    assert amount == pytest.approx(ring.pair_overlap(ranges[worst], ranges[worst + 1]))
    assert amount < ring.pair_overlap(ranges[1 - worst], ranges[2 - worst])


def test_least_overlap_with_a_gap_in_the_codes_fails():
    with pytest.raises(ring.BenchError):
        ring.least_overlap({0: (1.0e9, 1.1e9), 2: (0.9e9, 1.0e9)})


def test_least_step_known_answer_in_both_orders():
    assert ring.least_step({0: 1.000e9, 1: 0.990e9, 2: 0.985e9}) == (pytest.approx(0.5 / 0.99), 1)
    assert ring.least_step({0: 1.000e9, 1: 0.995e9, 2: 0.975e9}) == (pytest.approx(0.5), 0)


def test_least_step_of_a_code_out_of_order_is_negative():
    step, code = ring.least_step({4: 1.000e9, 5: 1.001e9, 6: 0.990e9})
    assert step == pytest.approx(-0.1)
    assert code == 4


@pytest.mark.parametrize("table", [{0: 1e9}, {0: 1e9, 2: 0.9e9}, {0: 1e9, 1: float("nan")}, {0: 1e9, 1: -1.0}])
def test_least_step_of_a_garbled_table_fails(table):
    with pytest.raises(ring.BenchError):
        ring.least_step(table)


def test_node_capacitance_follows_the_period():
    caps = ring.node_capacitance(100e-15, {0: 1.0e9, 1: 0.5e9, 2: 0.8e9})
    assert caps[0] == pytest.approx(100e-15)
    assert caps[1] == pytest.approx(200e-15)
    assert caps[2] == pytest.approx(125e-15)


@pytest.mark.parametrize("c0, table", [(100e-15, {1: 1e9}), (0.0, {0: 1e9}), (100e-15, {0: 1e9, 1: 0.0})])
def test_node_capacitance_of_garbled_input_fails(c0, table):
    with pytest.raises(ring.BenchError):
        ring.node_capacitance(c0, table)


def test_step_gains_known_answer():
    gains = ring.step_gains({0.6: 1.005e9, 0.5: 1.000e9, 0.7: 1.020e9})
    assert list(gains) == [0.5, 0.6]
    assert gains[0.5] == pytest.approx(50.0)
    assert gains[0.6] == pytest.approx(150.0)


def test_step_gains_of_a_falling_curve_are_negative():
    assert ring.step_gains({0.5: 1.00e9, 0.6: 0.99e9})[0.5] == pytest.approx(-100.0)


@pytest.mark.parametrize("curve", [{0.5: 1e9}, {0.5: 1e9, 0.6: float("nan")}, {0.5: 1e9, 0.6: 0.0}])
def test_step_gains_of_a_garbled_curve_fail(curve):
    with pytest.raises(ring.BenchError):
        ring.step_gains(curve)


def test_current_sensitivity_known_answer_and_sign():
    lower, higher = 0.95 ** 0.5 * 1e9, 1.05 ** 0.5 * 1e9
    assert ring.current_sensitivity(lower, higher) == pytest.approx(0.5)
    assert ring.current_sensitivity(higher, lower) == pytest.approx(-0.5)
    assert ring.current_sensitivity(0.95e9, 1.05e9) == pytest.approx(1.0)


@pytest.mark.parametrize("lower, higher", [(0.0, 1e9), (1e9, float("nan")), (-1.0, 1e9), (None, 1e9)])
def test_current_sensitivity_of_garbled_reads_fails(lower, higher):
    with pytest.raises(ring.BenchError):
        ring.current_sensitivity(lower, higher)


def monotone_table(first=1.2e9):
    return {code: first / (1 + code / 63) for code in range(ring.CODES)}


@pytest.mark.parametrize("target", [0.8e9, 1.0e9, 0.95e9])
def test_table_search_brackets_the_target_like_the_bisection(target):
    table = monotone_table()
    lo, flo, hi, fhi, seen = ring.table_search(table, target)
    assert hi == lo + 1
    assert flo == table[lo] >= target > table[hi] == fhi
    assert set(seen) <= set(table)
    assert ring.best_code(target, lo, flo, hi, fhi, visited=seen) in (lo, hi)


def test_table_search_above_the_fastest_code_ends_on_code_0():
    lo, flo, hi, fhi, seen = ring.table_search(monotone_table(), 1.5e9)
    assert (lo, hi) == (0, 1)
    assert flo == pytest.approx(1.2e9)


def test_table_search_of_an_incomplete_table_fails():
    table = monotone_table()
    del table[40]
    with pytest.raises(ring.BenchError, match="40"):
        ring.table_search(table, 1e9)


def test_sweep_order_holds_every_code_once_and_changes_bits_0_and_1_by_one_code():
    for codes in (range(32), range(32, 64)):
        order = ring.sweep_order(codes)
        assert sorted(order) == list(codes)
        changes = [(a, b) for a, b in zip(order, order[1:]) if (a ^ b) & 3]
        assert len(changes) == 3
        assert all(abs(a - b) == 1 for a, b in changes)


def test_schedule_settles_and_reads_each_code():
    order = [0, 4, 5]
    periods = {code: 1e-9 * (1 + code / 63) for code in range(ring.CODES)}
    slots = ring.schedule(order, periods)
    assert [slot[0] for slot in slots] == order
    settles = [begin - switch for _, switch, begin, _ in slots]
    assert settles == pytest.approx([ring.SKIP, ring.SETTLE, ring.SETTLE_LOW_BITS])
    for (code, _, begin, end), following in zip(slots, slots[1:] + [None]):
        assert end - begin == pytest.approx(ring.READ_PERIODS * periods[code])
        if following:
            assert following[1] == end


def test_band_waves_hold_each_code_through_its_read_window():
    order = ring.sweep_order(range(32, 64))
    slots = ring.schedule(order, {code: 1e-9 for code in range(ring.CODES)})
    waves = ring.band_waves(slots, 1.8)
    assert len(waves) == 6
    for code, switch, begin, end in slots:
        for time in (begin, end - 1e-12):
            levels = [pwl_level(waves[bit], time) for bit in range(6)]
            assert sum(round(level / 1.8) << bit for bit, level in enumerate(levels)) == code


def edges_at(frequencies, slots):
    edges = []
    for (code, switch, begin, end) in slots:
        period = 1 / frequencies[code]
        edges += list(np.arange(switch + 0.3 * period, end, period))
    return np.array(edges)


def test_read_slots_recovers_each_frequency():
    order = [0, 4, 8]
    frequencies = {0: 1.2e9, 4: 1.1e9, 8: 1.0e9}
    slots = ring.schedule(order, {code: 1 / frequencies.get(code, 1e9) for code in range(ring.CODES)})
    found = ring.read_slots(edges_at(frequencies, slots), slots)
    assert found == pytest.approx(frequencies, rel=1e-9)


def test_read_slots_marks_a_window_with_too_few_edges():
    order = [0, 4]
    slots = ring.schedule(order, {code: 1e-9 for code in range(ring.CODES)})
    found = ring.read_slots(edges_at({0: 1e9, 4: 0.3e9}, slots), slots)
    assert found[0] == pytest.approx(1e9)
    assert found[4] is None


@pytest.mark.parametrize("edges", [[3e-9, 2e-9, 4e-9], [1e-9, float("nan"), 3e-9], [[1e-9, 2e-9]]])
def test_read_slots_of_garbled_edges_fails(edges):
    slots = ring.schedule([0], {0: 1e-9})
    with pytest.raises(ring.BenchError):
        ring.read_slots(edges, slots)


def test_period_estimate_through_two_codes():
    periods = ring.period_estimate({0: 1e9, 63: 0.5e9})
    assert periods[0] == pytest.approx(1e-9)
    assert periods[63] == pytest.approx(2e-9)
    assert periods[21] == pytest.approx(1e-9 + 21 / 63 * 1e-9)


def test_period_estimate_from_code_0_alone_doubles_over_the_bank():
    periods = ring.period_estimate({0: 1.2e9})
    assert periods[0] == pytest.approx(1 / 1.2e9)
    assert periods[63] == pytest.approx(2 / 1.2e9)


def test_period_estimate_without_a_frequency_fails():
    with pytest.raises(ring.BenchError):
        ring.period_estimate({0: -1.0, 5: float("nan")})


def test_bias_current_reads_its_line_and_fails_on_garbage():
    assert ring.bias_current("x\nring_bias 2.0e-05\n") == pytest.approx(20e-6)
    for text in ("", "ring_bias nan\n", "ring_bias 2e-5 3\n", "ring_bias 2e-5\nring_bias 2e-5\n", "ring_bias 0\n"):
        with pytest.raises(ring.BenchError):
            ring.bias_current(text)


def test_ring_instance_wires_every_port_in_order():
    line = ring.ring_instance("r", {"vdd": "supply", "vss": "0"}, "_a")
    words = line.split()
    assert words[0] == "xr" and words[-1] == "ring"
    assert words[1:-1] == ["supply", "0"] + [port + "_a" for port in ring.RING_PORTS[2:]]


def test_bias_block_feeds_the_ring_through_its_meter_from_its_own_supply():
    lines = ring.bias_block(1.8, "_a")
    supply = [line for line in lines if line.startswith("vbias_a ")]
    meter = [line for line in lines if line.startswith("vsense_a ")]
    assert supply and supply[0].split()[1:] == ["vbias_a", "0", "1.8"]
    assert meter and meter[0].split()[1:3] == ["ibias_ring_a", "bias_ring_a"]
    assert not any(" vdd" in line or "vring" in line for line in lines)
    block = [line for line in lines if line.startswith("xbias_a ")][0].split()
    assert block[6:9] == ["ibias_tune_a", "vpreset_a", "bias"]


def test_ideal_bias_sets_both_currents_and_the_preset():
    lines = ring.ideal_bias(1.8, "_a")
    assert any(line.split()[:3] == ["ibias_a", "ibias_ring_a", "0"] for line in lines)
    assert any(line.split()[:3] == ["itune_a", "ibias_tune_a", "0"] for line in lines)
    assert ["vpreset_a", "vpreset_a", "0", "0.9000"] in [line.split() for line in lines]
