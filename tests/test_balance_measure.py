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


def reading_at(vctrl, charge, complete=True, resolution=0.0, lock=0.2e-9):
    reading = balance.Reading(vctrl, charge, charge, charge, dict(vctrl=vctrl))
    reading.complete = complete
    reading.resolution = resolution
    reading.lock = lock
    reading.beta = 0.4
    return reading


def staged_search(monkeypatch, charge_at, start, gain, tolerance=0.02e-15, complete=lambda vctrl: True, **options):
    """balance_search over runs of the corner bench's kind, each reading charge_at(vctrl)."""
    timings = []

    def run(loop, band, vctrl, timing, read_cycles, name, currents, capacitance, tolerance, stepped=None):
        timings.append(timing)
        return reading_at(vctrl, charge_at(vctrl), complete(vctrl))

    monkeypatch.setattr(balance, "balance_run", run)
    timing = balance.Timing(2e-9, 0.7e-9, 1, balance.START_ERROR, 0.2e-9)
    final, history = balance.balance_search(LinearLoop(), 16, start, timing, None, None, gain, tolerance,
                                            read_cycles=10, report=lambda line: None, **options)
    return final, history, timings


@pytest.mark.parametrize("start", [0.86, 0.90])
def test_balance_search_finds_the_root_from_either_side(monkeypatch, start):
    # the estimate is 2.5 times too small, as the pump's charge gain can make it
    final, history, _ = staged_search(monkeypatch, lambda v: -0.016e-15 / 1e-3 * (v - 0.8803), start,
                                      -0.0064e-15 / 1e-3, tolerance=0.01e-15)
    assert abs(final.settled) < 0.01e-15
    assert final.vctrl == pytest.approx(0.8803, abs=1e-3)
    assert final.complete
    assert len(history) <= 4


def test_balance_search_fails_when_it_cannot_converge(monkeypatch):
    with pytest.raises(MeasurementError):
        # a charge that rises with vctrl drives the steps away from the root
        staged_search(monkeypatch, lambda v: 0.016e-15 / 1e-3 * (v - 0.88), 0.90, -0.016e-15 / 1e-3)


def test_a_run_stopped_early_is_never_the_final_one(monkeypatch):
    # every run reads within the tolerance, but only the runs from the third on hold their read cycles
    calls = []

    def complete(vctrl):
        calls.append(vctrl)
        return len(calls) >= 3

    final, history, _ = staged_search(monkeypatch, lambda v: 0.005e-15, 0.9, -0.02e-12, complete=complete)
    assert len(history) == 3 and final.complete


def test_a_scattered_run_is_balanced_within_what_it_resolves(monkeypatch):
    def run(loop, band, vctrl, timing, read_cycles, name, currents, capacitance, tolerance, stepped=None):
        # 0.03 fC off with 0.02 fC of standard error
        return reading_at(vctrl, 0.03e-15, resolution=0.02e-15)

    monkeypatch.setattr(balance, "balance_run", run)
    timing = balance.Timing(2e-9, 0.7e-9, 1, balance.START_ERROR, 0.2e-9)
    final, history = balance.balance_search(LinearLoop(), 27, 0.994, timing, None, None, -0.1e-12, 0.02e-15,
                                            read_cycles=10, report=lambda line: None)
    assert len(history) == 1 and final.complete


def test_balance_search_closes_in_on_a_root_beside_a_flat_stretch(monkeypatch):
    def charge_at(vctrl):
        # falling 0.02 fC per mV to +0.03 fC at 0.9070 V, then 0.2 fC per mV
        flat = 0.03e-15 - 0.02e-15 * (vctrl - 0.9070) / 1e-3
        return flat if vctrl < 0.9070 else flat - 0.2e-15 * (vctrl - 0.9070) / 1e-3

    final, history, _ = staged_search(monkeypatch, charge_at, 0.9087, -0.05e-12)
    assert abs(final.settled) < 0.02e-15 and final.complete
    assert len(history) <= 8


def test_the_first_step_takes_the_gain_for_the_first_run(monkeypatch):
    seen = []

    def gain(reading):
        seen.append(reading.vctrl)
        return -0.016e-15 / 1e-3

    final, history, _ = staged_search(monkeypatch, lambda v: -0.016e-15 / 1e-3 * (v - 0.8803), 0.87, gain)
    assert seen == [0.87]
    # an exact gain lands on the root in one step
    assert len(history) == 2 and final.vctrl == pytest.approx(0.8803, abs=1e-6)


@pytest.mark.parametrize("step", [+2e-3, -2e-3])
def test_each_run_is_placed_where_the_pump_gain_says_it_will_lock(monkeypatch, step):
    # 0.02 fC a cycle per mV and 0.005 fC per ps of fb lateness: the counted edge moves 4 ps per mV, earlier
    # as vctrl rises
    slope, pump = -0.02e-15 / 1e-3, 0.005e-15 / 1e-12
    root = 0.9 + step
    final, history, timings = staged_search(monkeypatch, lambda v: slope * (v - root), 0.9, slope, pump=pump)
    assert len(timings) == 2
    assert timings[1].lock - timings[0].lock == pytest.approx(-4e-12 * step / 1e-3, rel=1e-6)
    # the reference edges move with the lock, the divider release keeps its place against the ring
    assert timings[1].first_edge - timings[0].first_edge == pytest.approx(-(timings[1].lock - timings[0].lock))
    assert timings[1].release_offset - timings[0].release_offset == pytest.approx(timings[1].lock - timings[0].lock)


class ShortLoop:
    ratio = 10

    def __init__(self):
        self.runs = []

    def simulate(self, *arguments, **options):
        raise AssertionError("not used")


def test_the_agree_benchs_short_runs_are_read_as_before(monkeypatch):
    def run(loop, band, vctrl, timing, cycles, name):
        assert cycles == balance.BALANCE_CYCLES
        return dict(vctrl=vctrl)

    def read(loop, run, cycles, currents, capacitance, vctrl):
        charge = -0.02e-15 / 1e-3 * (vctrl - 0.88)
        return balance.Reading(vctrl, charge, charge, charge, run)

    monkeypatch.setattr(balance, "locked_run", run)
    monkeypatch.setattr(balance, "read_charge", read)
    final, history = balance.balance_search(LinearLoop(), 16, 0.87, None, None, None, -0.02e-12, 0.02e-15,
                                            report=lambda line: None)
    assert final.vctrl == pytest.approx(0.88, abs=1e-3) and len(history) == 2


def test_measured_gain_is_negative_and_follows_the_lead_and_the_ring_slope():
    class Ten:
        ratio, target = 10, 1e9

    gain = balance.measured_gain(Ten(), 0.006e-3, 150e6, 1.5)
    assert gain == pytest.approx(-0.006e-3 * 1.5 * 10 * 150e6 / 1e18)
    assert balance.measured_gain(Ten(), 0.006e-3, 300e6, 1.5) == pytest.approx(2 * gain)
    assert balance.measured_gain(Ten(), 0.006e-3, 150e6, 0.75) == pytest.approx(gain / 2)

    class Eight:
        ratio, target = 8, 0.8e9

    assert balance.measured_gain(Eight(), 0.006e-3, 150e6, 1.5) == pytest.approx(gain * 8 / 0.64 / 10)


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




# tuning curve

def knee(vctrl):
    """A band that tunes at 50 MHz/V up to 0.9 V and at 300 MHz/V above, rounded over 0.1 V."""
    vctrl = np.asarray(vctrl, dtype=float)
    return 0.95e9 + 50e6 * (vctrl - 0.5) + 250e6 * 0.05 * np.log1p(np.exp((vctrl - 0.9) / 0.05))


def test_tuning_curve_reads_frequency_slope_and_inverse():
    points = balance.TUNING_VCTRL
    curve = loopmeasure.TuningCurve(points, knee(points))
    for vctrl in (0.55, 0.87, 1.24):
        assert curve.frequency(vctrl) == pytest.approx(float(knee(vctrl)), rel=5e-4)
    # the slope tells the flat part from the steep one
    assert curve.gain(0.6) == pytest.approx(50e6, rel=0.1)
    assert curve.gain(1.2) == pytest.approx(300e6, rel=0.1)
    assert curve.vctrl_for(curve.frequency(1.05)) == pytest.approx(1.05, abs=1e-6)


def test_tuning_curve_fails_on_a_frequency_that_falls():
    frequencies = knee(balance.TUNING_VCTRL)
    frequencies[4], frequencies[5] = frequencies[5], frequencies[4]
    with pytest.raises(MeasurementError, match="does not rise"):
        loopmeasure.TuningCurve(balance.TUNING_VCTRL, frequencies)


def test_tuning_curve_fails_outside_its_points_and_on_garbled_input():
    curve = loopmeasure.TuningCurve(balance.TUNING_VCTRL, knee(balance.TUNING_VCTRL))
    with pytest.raises(MeasurementError):
        curve.gain(1.35)
    with pytest.raises(MeasurementError):
        curve.vctrl_for(2e9)
    with pytest.raises(MeasurementError):
        loopmeasure.TuningCurve(balance.TUNING_VCTRL, [1e9] * 8 + [float("nan")])
    with pytest.raises(MeasurementError):
        loopmeasure.TuningCurve(balance.TUNING_VCTRL[:3], knee(balance.TUNING_VCTRL[:3]))


def straight(vctrl):
    return 1e9 + 100e6 * (np.asarray(vctrl, dtype=float) - 0.9)


def test_lag_vctrl_follows_the_curve_either_way():
    curve = loopmeasure.TuningCurve(balance.TUNING_VCTRL, straight(balance.TUNING_VCTRL))
    # 10 ps more lag a 10 ns period is 0.1 % slower, 0.999 MHz or 9.99 mV at 100 MHz/V
    assert balance.lag_vctrl(curve, 0.9, 10e-12) == pytest.approx(0.9 - 9.990e-3, abs=2e-6)
    assert balance.lag_vctrl(curve, 0.9, -10e-12) == pytest.approx(0.9 + 10.010e-3, abs=2e-6)


def test_lag_vctrl_steps_less_where_the_curve_steepens():
    curve = loopmeasure.TuningCurve(balance.TUNING_VCTRL, knee(balance.TUNING_VCTRL))
    target = balance.lag_vctrl(curve, 0.85, -40e-12)
    assert curve.frequency(target) == pytest.approx(curve.frequency(0.85) * 10 / (10 - 0.04), rel=1e-7)
    linear = curve.frequency(0.85) * 0.04 / (10 - 0.04) / curve.gain(0.85)
    assert 0 < target - 0.85 < 0.95 * linear


def test_lag_vctrl_fails_outside_the_band():
    curve = loopmeasure.TuningCurve(balance.TUNING_VCTRL, straight(balance.TUNING_VCTRL))
    with pytest.raises(MeasurementError, match="leaves the band"):
        balance.lag_vctrl(curve, 0.9, -1e-9)


def settling(lead, correction=20e-12, settled=5e-12, ratio=0.6, cycles=7):
    decay = ratio ** np.arange(cycles)
    corrections = settled - correction * decay
    offsets = 300e-12 - lead * correction * decay
    return offsets, corrections


@pytest.mark.parametrize("lead", [1.4, 2.5])
def test_edge_lead_reads_the_ratio_of_the_changes(lead):
    offsets, corrections = settling(lead)
    assert loopmeasure.edge_lead(offsets, corrections) == pytest.approx(lead)
    # from the other side alike
    offsets, corrections = settling(lead, correction=-20e-12)
    assert loopmeasure.edge_lead(offsets, corrections) == pytest.approx(lead)


def test_edge_lead_skips_cycles_whose_correction_hardly_changed():
    offsets, corrections = settling(1.4, cycles=12)
    offsets[-1] += 0.5e-12
    assert loopmeasure.edge_lead(offsets, corrections) == pytest.approx(1.4)


def test_edge_lead_fails_on_an_edge_moving_against_the_lag_and_on_garbled_input():
    offsets, corrections = settling(1.4)
    with pytest.raises(MeasurementError, match="against"):
        loopmeasure.edge_lead(offsets, -corrections)
    with pytest.raises(MeasurementError):
        loopmeasure.edge_lead(offsets[:2], corrections[:2])
    with pytest.raises(MeasurementError):
        loopmeasure.edge_lead(offsets, corrections[:-1])
    offsets[3] = np.nan
    with pytest.raises(MeasurementError):
        loopmeasure.edge_lead(offsets, corrections)
    with pytest.raises(MeasurementError, match="too few"):
        loopmeasure.edge_lead(np.full(6, 1e-12), np.full(6, 2e-12))


def settling_run(ratio=0.6, cycles=10):
    """A run whose injected edge settles geometrically onto its reference edges, its other edges a free ring's."""
    period = 1.0002e-9
    references = 2e-9 + 10e-9 * np.arange(cycles + 1)
    injected = references + 300e-12 + 30e-12 * ratio ** np.arange(cycles + 1)
    out = np.concatenate([first + period * np.arange(10) for first in injected])

    class Loop:
        def edges(self, time, vectors, probe, rising=True):
            return out

    Loop.ratio = 10
    return Loop(), dict(time=None, vectors=None, edges=references, out=out)


def test_run_lead_pairs_each_counted_edge_with_the_correction_of_its_own_cycle():
    # the correction of cycle k is (1 - r) times the edge's change over it, so the lead is 1 / (1 - r)
    loop, run = settling_run(0.6)
    assert balance.run_lead(loop, run) == pytest.approx(2.5, rel=1e-3)
    loop, run = settling_run(0.4)
    assert balance.run_lead(loop, run) == pytest.approx(1 / 0.6, rel=1e-3)


def test_run_lead_is_none_for_a_run_without_a_settling_edge():
    loop, run = settling_run(0.6, cycles=3)
    assert balance.run_lead(loop, run) is None


def first_step_setup(curve):
    class Ten:
        ratio, target = 10, 1e9

    class Start:
        pass

    setup = object.__new__(balance.Setup)
    setup.loop, setup.pump, setup.start, setup.first = Ten(), 0.006e-3, Start(), {}
    setup.start.curve = curve
    return setup


@pytest.mark.parametrize("charge", [0.1e-15, -0.1e-15])
def test_first_step_removes_the_charge_through_the_lead(charge):
    setup = first_step_setup(loopmeasure.TuningCurve(balance.TUNING_VCTRL, straight(balance.TUNING_VCTRL)))
    reading = balance.Reading(0.9, charge, charge, charge, None)
    reading.lead, reading.beta = 1.5, 0.2
    gain = setup.first_gain(reading)
    # 0.006 fC a cycle per ps, times 1.5 ps per ps of lag, times 1 ps of lag per mV at 100 MHz/V
    assert gain == pytest.approx(-0.009e-15 / 1e-3, rel=2e-3)
    assert setup.first["lead"] == 1.5
    # without a lead the run's own beta gives (1 - beta) / beta
    reading.lead = None
    assert setup.first_gain(reading) == pytest.approx(gain * 4 / 1.5, rel=2e-3)


def test_first_step_takes_the_curve_and_not_the_slope():
    setup = first_step_setup(loopmeasure.TuningCurve(balance.TUNING_VCTRL, knee(balance.TUNING_VCTRL)))
    reading = balance.Reading(0.85, 0.4e-15, 0.4e-15, 0.4e-15, None)
    reading.lead = 1.5
    slope_gain = balance.measured_gain(setup.loop, 0.006e-3, setup.start.curve.gain(0.85), 1.5)
    assert setup.first_gain(reading) < 1.05 * slope_gain


# decay of the start error

def test_decayed_waits_for_two_small_changes_in_either_direction():
    decay = 0.2e-9 - 40e-12 * 0.6 ** np.arange(12)
    # changes of 0.45 and 0.27 ps, then 0.27 and 0.16 ps
    assert not loopmeasure.decayed(decay[:10], 0.3e-12)
    assert loopmeasure.decayed(decay[:11], 0.3e-12)
    assert loopmeasure.decayed(2 * 0.2e-9 - decay[:11], 0.3e-12)
    assert not loopmeasure.decayed(2 * 0.2e-9 - decay[:10], 0.3e-12)


def test_decayed_fails_on_short_or_garbled_offsets():
    with pytest.raises(MeasurementError):
        loopmeasure.decayed([1e-12, 2e-12], 0.3e-12)
    with pytest.raises(MeasurementError):
        loopmeasure.decayed([1e-12, float("nan"), 2e-12, 2e-12], 0.3e-12)


# charge of a current window and the correction's spur

def test_window_charge_of_a_pulse_and_of_part_of_it():
    time = np.linspace(0, 10e-9, 2001)
    current = np.where((time >= 2e-9) & (time < 2.2e-9), 5e-6, 0.0) - np.where(time >= 6e-9, 1e-6, 0.0)
    assert loopmeasure.window_charge(time, current, 1e-9, 5e-9) == pytest.approx(1e-15, rel=0.03)
    assert loopmeasure.window_charge(time, current, 7e-9, 9e-9) == pytest.approx(-2e-15, rel=1e-9)
    assert loopmeasure.window_charge(time, current, 2e-9, 2.1e-9) == pytest.approx(0.5e-15, rel=0.03)


def test_window_charge_fails_outside_the_run_and_on_garbled_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        loopmeasure.window_charge(time, np.zeros(101), 5e-9, 11e-9)
    broken = np.zeros(101)
    broken[3] = float("inf")
    with pytest.raises(MeasurementError):
        loopmeasure.window_charge(time, broken, 1e-9, 2e-9)


def test_correction_spur_of_known_corrections_either_sign():
    assert loopmeasure.correction_spur_dbc(1e9, 31.62e-12) == pytest.approx(-30.0, abs=0.01)
    assert loopmeasure.correction_spur_dbc(1e9, -15.81e-12) == pytest.approx(-36.02, abs=0.01)
    assert loopmeasure.correction_spur_dbc(0.8e9, 31.62e-12) == pytest.approx(-31.94, abs=0.01)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_spur_dbc(1e9, 0.0)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_spur_dbc(1e9, float("nan"))
