import math

import numpy as np
import pytest

from ammolite import balance, loopmeasure, measure
from ammolite.measure import MeasurementError


def ring_edges(frequency, start, stop):
    return np.arange(start, stop, 1 / frequency)


# ring frequency

def test_ring_frequency_reads_a_steady_ring():
    edges = ring_edges(1.0e9, 0.3e-9, 36e-9)
    assert loopmeasure.ring_frequency(edges, 8e-9, 36e-9) == pytest.approx(1.0e9, rel=1e-9)


def test_ring_frequency_reads_a_slow_ring_from_few_edges():
    edges = ring_edges(0.25e9, 0.3e-9, 36e-9)
    assert loopmeasure.ring_frequency(edges, 8e-9, 36e-9) == pytest.approx(0.25e9, rel=1e-9)


def test_ring_frequency_fails_on_a_ring_that_stopped():
    edges = ring_edges(1.0e9, 0.3e-9, 20e-9)
    with pytest.raises(MeasurementError, match="stopped"):
        loopmeasure.ring_frequency(edges, 8e-9, 36e-9)


def test_ring_frequency_fails_on_too_few_edges():
    with pytest.raises(MeasurementError, match="stopped"):
        loopmeasure.ring_frequency(np.array([1e-9, 2e-9, 9e-9, 35e-9]), 8e-9, 36e-9)


def test_ring_frequency_fails_on_a_dying_ring():
    edges = 8e-9 + np.cumsum(1e-9 * 1.15 ** np.arange(12))
    with pytest.raises(MeasurementError, match="steady"):
        loopmeasure.ring_frequency(edges, 8e-9, edges[-1] + 1e-9)


# filter capacitance and charge

def filter_point(frequency, resistance, c1, c2):
    omega = 2 * math.pi * frequency
    zero = 1 / (1 + 1j * omega * resistance * c1)
    return zero, 1j * omega * c2 + 1j * omega * c1 * zero


def test_filter_capacitance_reads_c1_and_c2():
    zero, current = filter_point(100e3, 20e3, 100e-12, 5.1e-12)
    c1, c2 = loopmeasure.filter_capacitance(100e3, zero, current)
    assert c1 == pytest.approx(100e-12, rel=1e-9)
    assert c2 == pytest.approx(5.1e-12, rel=1e-9)


def test_filter_capacitance_fails_on_a_leading_zero_node():
    zero, current = filter_point(100e3, 20e3, 100e-12, 5.1e-12)
    with pytest.raises(MeasurementError):
        loopmeasure.filter_capacitance(100e3, zero.conjugate(), current)


def test_filter_capacitance_fails_on_a_missing_value():
    with pytest.raises(MeasurementError):
        loopmeasure.filter_capacitance(100e3, complex(float("nan"), -0.3), 1j)


def test_filter_charges_read_each_cycle():
    time = np.linspace(0, 40e-9, 4001)
    # vctrl rises by 1 uV and zero by 2 uV each 10 ns
    vctrl = 0.9 + 1e-6 * time / 10e-9
    zero = 0.9 + 2e-6 * time / 10e-9
    charges = loopmeasure.filter_charges(time, zero, vctrl, [5e-9, 15e-9, 25e-9, 35e-9], 100e-12, 5e-12)
    assert charges == pytest.approx([2e-6 * 100e-12 + 1e-6 * 5e-12] * 3, rel=1e-6)


def test_filter_charges_fail_outside_the_run():
    time = np.linspace(0, 40e-9, 401)
    flat = np.full(time.size, 0.9)
    with pytest.raises(MeasurementError):
        loopmeasure.filter_charges(time, flat, flat, [30e-9, 50e-9], 100e-12, 5e-12)


def test_filter_charges_fail_on_garbled_voltages():
    time = np.linspace(0, 40e-9, 401)
    flat = np.full(time.size, 0.9)
    broken = flat.copy()
    broken[10] = float("nan")
    with pytest.raises(MeasurementError):
        loopmeasure.filter_charges(time, broken, flat, [5e-9, 15e-9], 100e-12, 5e-12)


# ripple

def test_tone_amplitude_reads_a_known_tone():
    time = np.linspace(0, 100e-9, 20001)
    value = 0.9 + 30e-6 * np.sin(2 * math.pi * 100e6 * time + 0.4) + 80e-6 * np.sin(2 * math.pi * 200e6 * time)
    assert loopmeasure.tone_amplitude(time, value, 0, 100e-9, 100e6) == pytest.approx(30e-6, rel=1e-3)


def test_tone_amplitude_fails_on_a_partial_window():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasurementError):
        loopmeasure.tone_amplitude(time, np.zeros(time.size), 0, 95e-9, 100e6)


def test_tone_amplitude_fails_on_an_empty_run():
    with pytest.raises(MeasurementError):
        loopmeasure.tone_amplitude([], [], 0, 10e-9, 100e6)


# accumulated error, correction sign and beta

def locked_edges(period, correction, cycles=6, ratio=10, offset=0.2e-9):
    """Output edges of a ring of free-running `period` that the injection advances by `correction` a cycle."""
    reference = ratio * period - correction
    edges = []
    for cycle in range(cycles + 1):
        start = cycle * reference + offset
        edges += [start + k * period for k in range(ratio)]
    return np.array(edges), reference * np.arange(1, cycles)


@pytest.mark.parametrize("correction", [3e-12, -3e-12])
def test_accumulated_error_matches_the_correction(correction):
    out, references = locked_edges(1e-9 + correction / 10, correction)
    errors = loopmeasure.accumulated_errors(out, references, 10)
    corrections = measure.corrections(out, references, 10)
    assert errors == pytest.approx(correction, abs=1e-14)
    assert corrections == pytest.approx(correction, abs=1e-14)
    assert loopmeasure.correction_sign(corrections, errors) == 1


def test_correction_sign_is_zero_where_one_cycle_adds_to_the_error():
    assert loopmeasure.correction_sign([3e-12, 3e-12, -1e-12], [3e-12, 3e-12, 1e-12]) == 0
    assert loopmeasure.correction_sign([-1e-12, 3e-12, 3e-12], [1e-12, 3e-12, 3e-12]) == 0


def test_correction_sign_fails_on_unequal_inputs():
    with pytest.raises(MeasurementError):
        loopmeasure.correction_sign([1e-12], [])


def test_decay_fraction_reads_beta():
    offsets = 0.3e-9 + 80e-12 * 0.65 ** np.arange(14)
    assert loopmeasure.decay_fraction(offsets, 0.3e-9) == pytest.approx(0.35, abs=1e-9)


def test_decay_fraction_reads_a_negative_error_alike():
    offsets = 0.3e-9 - 80e-12 * 0.4 ** np.arange(14)
    assert loopmeasure.decay_fraction(offsets, 0.3e-9) == pytest.approx(0.6, abs=1e-9)


def test_decay_fraction_fails_without_a_decay():
    with pytest.raises(MeasurementError):
        loopmeasure.decay_fraction(np.full(10, 0.3e-9), 0.3e-9)


# Newton balance search on a loop whose charge is linear in vctrl

class LinearLoop:
    ratio = 10


def linear_search(monkeypatch, root, slope, start, estimate):
    def run(loop, band, vctrl, timing, cycles, name, fine_cycles=0):
        return dict(vctrl=vctrl, fine=fine_cycles)

    def read(loop, run, cycles, currents, capacitance, vctrl):
        charge = slope * (vctrl - root)
        return balance.Reading(vctrl, charge + 0.004e-15, charge * 0.8, charge, run)

    monkeypatch.setattr(balance, "locked_run", run)
    monkeypatch.setattr(balance, "read_charge", read)
    return balance.balance_search(LinearLoop(), 16, start, None, None, None, estimate, 0.01e-15, fine_cycles=10,
                                  report=lambda line: None)


@pytest.mark.parametrize("start", [0.86, 0.90])
def test_balance_search_finds_the_root_from_either_side(monkeypatch, start):
    # the estimate is 2.5 times too small, as the pump's charge gain can make it
    final, history = linear_search(monkeypatch, 0.8803, -0.016e-15 / 1e-3, start, -0.0064e-15 / 1e-3)
    assert abs(final.settled) < 0.01e-15
    assert final.vctrl == pytest.approx(0.8803, abs=1e-3)
    assert final.run["fine"] == 10
    assert len(history) <= 4


def test_balance_search_fails_when_it_cannot_converge(monkeypatch):
    with pytest.raises(MeasurementError):
        # a charge that rises with vctrl drives the steps away from the root
        linear_search(monkeypatch, 0.88, +0.016e-15 / 1e-3, 0.90, -0.016e-15 / 1e-3)


def test_charge_gain_estimate_is_negative_and_scales_with_ratio():
    class Ten:
        ratio, target = 10, 1e9

    class Eight:
        ratio, target = 8, 0.8e9

    ten = balance.charge_gain(Ten(), 143e6, (10e-6, 10e-6))
    eight = balance.charge_gain(Eight(), 143e6, (10e-6, 10e-6))
    assert ten == pytest.approx(-2 * 10e-6 * 0.65 / 0.35 * 10 * 143e6 / 1e18)
    assert ten < 0 and eight < 0
    assert eight / ten == pytest.approx(8 / 0.64 / 10)


# settled value of a run's cycle charges

def test_settled_value_of_a_geometric_approach():
    series = 0.0295e-15 - 0.02e-15 * 0.6 ** np.arange(10, 14)
    assert loopmeasure.settled_value(series) == pytest.approx(0.0295e-15, rel=1e-9)


def test_settled_value_from_above_alike():
    series = -0.08e-15 + 0.05e-15 * 0.7 ** np.arange(4)
    assert loopmeasure.settled_value(series) == pytest.approx(-0.08e-15, rel=1e-9)


def test_settled_value_of_a_series_without_a_limit_is_the_mean_of_its_later_half():
    assert loopmeasure.settled_value([1.0, 3.0, 2.0]) == pytest.approx(2.5)
    assert loopmeasure.settled_value([1.0, 2.0, 3.5]) == pytest.approx(2.75)
    # a steady drift has no limit either
    assert loopmeasure.settled_value([0.0, -1.0, -2.0, -3.0]) == pytest.approx(-2.5)
    # nor does a slow rise, whose last steps would multiply by r / (1 - r) = 9
    assert loopmeasure.settled_value([-0.13, -0.10, -0.073]) == pytest.approx(-0.0865)


def test_settled_value_fails_on_short_or_garbled_series():
    with pytest.raises(MeasurementError):
        loopmeasure.settled_value([1.0, 2.0])
    with pytest.raises(MeasurementError):
        loopmeasure.settled_value([1.0, float("nan"), 2.0])


def test_a_scattered_fine_run_is_balanced_within_what_it_resolves(monkeypatch):
    def run(loop, band, vctrl, timing, cycles, name, fine_cycles=0):
        return dict(vctrl=vctrl, fine=fine_cycles)

    def read(loop, run, cycles, currents, capacitance, vctrl):
        # the coarse run reads within the tolerance, the fine one 0.03 fC off with 0.02 fC of standard error
        charge = 0.005e-15 if not run["fine"] else 0.03e-15
        reading = balance.Reading(vctrl, charge, charge, charge, run)
        reading.resolution = 0.02e-15 if run["fine"] else 0.0
        return reading

    monkeypatch.setattr(balance, "locked_run", run)
    monkeypatch.setattr(balance, "read_charge", read)
    final, history = balance.balance_search(LinearLoop(), 27, 0.994, None, None, None, -0.1e-12, 0.02e-15,
                                            fine_cycles=10, report=lambda line: None)
    assert len(history) == 2 and final.run["fine"] == 10


def test_balance_search_closes_in_on_a_root_beside_a_flat_stretch(monkeypatch):
    def charge_at(vctrl):
        # falling 0.02 fC per mV to +0.03 fC at 0.9070 V, then 0.2 fC per mV
        flat = 0.03e-15 - 0.02e-15 * (vctrl - 0.9070) / 1e-3
        return flat if vctrl < 0.9070 else flat - 0.2e-15 * (vctrl - 0.9070) / 1e-3

    def run(loop, band, vctrl, timing, cycles, name, fine_cycles=0):
        return dict(vctrl=vctrl, fine=fine_cycles)

    def read(loop, run, cycles, currents, capacitance, vctrl):
        charge = charge_at(vctrl)
        return balance.Reading(vctrl, charge, charge, charge, run)

    monkeypatch.setattr(balance, "locked_run", run)
    monkeypatch.setattr(balance, "read_charge", read)
    final, history = balance.balance_search(LinearLoop(), 15, 0.9087, None, None, None, -0.05e-12, 0.02e-15,
                                            fine_cycles=10, report=lambda line: None)
    assert abs(final.settled) < 0.02e-15 and final.run["fine"] == 10
    assert len(history) <= 8
