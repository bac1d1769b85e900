import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ammolite import agree
from ammolite.agree import AgreementError
from ammolite.model import Parameters

ROOT = Path(__file__).resolve().parent.parent
TREF = 10e-9
DECAY = 0.6 ** np.arange(20)


# comparison

def test_identical_responses_agree_exactly():
    assert agree.difference_pct(DECAY, DECAY.copy()) == 0.0


def test_a_response_twice_as_large_still_agrees():
    assert agree.difference_pct(DECAY, 2 * DECAY) == pytest.approx(0.0, abs=1e-12)
    assert agree.difference_pct(-50e-12 * DECAY, -25e-12 * DECAY) == pytest.approx(0.0, abs=1e-12)


def test_a_changed_shape_shows_its_difference():
    other = 0.5 ** np.arange(20)
    expected = 100 * max(abs(0.6 ** k - 0.5 ** k) for k in range(20))
    assert agree.difference_pct(DECAY, other) == pytest.approx(expected, rel=1e-12)
    assert agree.difference_pct(other, DECAY) == pytest.approx(expected, rel=1e-12)
    # 0.6 against 0.5 a cycle differs most at the third cycle, by 11 points
    assert expected == pytest.approx(11.0, abs=0.01)


def test_a_delayed_response_shows_its_difference():
    delayed = np.concatenate([[0.0], DECAY[:-1]])
    # the first cycle reads 100 % against 0 %
    assert agree.difference_pct(DECAY, delayed) == pytest.approx(100.0)


def test_a_swapped_sign_fails_the_limit():
    assert agree.difference_pct(DECAY, -DECAY) == pytest.approx(200.0)
    assert agree.difference_pct(DECAY, -DECAY) > 20


@pytest.mark.parametrize("first, second", [
    ([], []),
    ([1.0], [1.0]),
    ([1.0, math.nan, 0.5], [1.0, 0.6, 0.4]),
    ([1.0, 0.5, 0.25], [1.0, 0.5]),
    ([0.0, 0.0, 0.0], [1.0, 0.5, 0.2]),
    ([[1.0, 0.5], [0.2, 0.1]], [[1.0, 0.5], [0.2, 0.1]]),
])
def test_missing_or_garbled_responses_fail(first, second):
    with pytest.raises(AgreementError):
        agree.difference_pct(first, second)
    with pytest.raises(AgreementError):
        agree.difference_pct(second, first)


def test_the_worst_part_is_picked_in_either_order():
    assert agree.worst({"injection_on": 4.0, "injection_off_vctrl": 12.5}) == ("injection_off_vctrl", 12.5)
    assert agree.worst({"injection_off_vctrl": 12.5, "injection_on": 4.0}) == ("injection_off_vctrl", 12.5)
    assert agree.worst({"injection_on": 30.0, "injection_off_phase": 3.0}) == ("injection_on", 30.0)
    assert agree.worst({"injection_off_phase": 3.0, "injection_on": 30.0}) == ("injection_on", 30.0)


@pytest.mark.parametrize("parts", [{}, {"injection_on": math.nan}, {"injection_on": -1.0},
                                   {"injection_on": 3.0, "injection_off_phase": None}])
def test_the_worst_of_garbled_parts_fails(parts):
    with pytest.raises(AgreementError):
        agree.worst(parts)


# step responses

def test_step_response_is_taken_from_the_settled_cycles():
    series = np.concatenate([[5.0, 5.0, 5.0], 5.0 - 3.0 * DECAY])
    assert np.allclose(agree.step_response(series), -3.0 * DECAY)


def test_a_loop_not_settled_before_its_step_fails():
    series = np.concatenate([[5.0, 5.5, 6.0], 5.0 - 3.0 * DECAY])
    with pytest.raises(AgreementError):
        agree.step_response(series)


@pytest.mark.parametrize("series", [[1.0, 1.0, 1.0], [1.0, 1.0, 1.0, math.inf, 0.5], [1.0, 1.0, 1.0, 1.0, 1.0]])
def test_a_short_or_garbled_step_response_fails(series):
    with pytest.raises(AgreementError):
        agree.step_response(series)


def test_a_peak_inside_the_run_is_found():
    response = -np.sin(np.linspace(0.1, 2.0, 30))
    assert agree.peak_passed(response) == int(np.argmax(np.abs(response)))


@pytest.mark.parametrize("response", [np.linspace(-0.1, -1.0, 30),
                                      np.concatenate([-np.linspace(0.1, 1.0, 29), [-0.995]])])
def test_a_response_still_at_its_peak_fails(response):
    with pytest.raises(AgreementError):
        agree.peak_passed(response)


def test_fall_back_after_the_peak_of_a_known_response():
    # peak 1.0 at cycle 10, then down by 0.005 a cycle: 2 % below the peak at cycle 14
    response = np.concatenate([np.linspace(0.1, 1.0, 11), 1.0 - 0.005 * np.arange(1, 20)])
    assert agree.fall_back(response) == 14
    assert agree.fall_back(-response) == 14
    assert agree.fall_back(response, 0.05) == 20
    with pytest.raises(AgreementError):
        agree.fall_back(response[:14])
    with pytest.raises(AgreementError):
        agree.fall_back([1.0, math.nan, 0.5])


# edges

def ring_edges(references, offset, ratio=10):
    """Output edges of a ring at ratio times the reference, each reference cycle's first at offset."""
    edges = []
    for start, stop in zip(references[:-1], references[1:]):
        period = (stop - start) / ratio
        edges += [start + offset + index * period for index in range(ratio)]
    return np.array(edges)


def test_counted_edges_follow_a_step_of_one_whole_output_period():
    # the output keeps its grid while the reference steps 1 ns (one output period) late
    grid = 2e-9 + TREF * np.arange(12)
    out = ring_edges(np.concatenate([grid, [grid[-1] + TREF]]), 0.4e-9)
    references = grid + np.where(np.arange(12) >= 6, 1e-9, 0.0)
    pulses = grid + 0.3e-9
    counted = agree.counted_edges(out, grid[3:7], pulses)
    offsets = agree.paired_offsets(counted, references[3:])
    # the edge after the pulse ending at 0.3 ns lies 0.4 ns after its reference edge
    assert np.allclose(offsets[:3], 0.4e-9)
    assert np.allclose(offsets[3:], -0.6e-9)
    # the first edge after each reference edge would have read no step at all
    first_after = [out[out > edge][0] - edge for edge in references[3:]]
    assert np.allclose(first_after, 0.4e-9)


def test_counted_edge_is_the_one_after_the_pulse():
    grid = 2e-9 + TREF * np.arange(8)
    out = ring_edges(grid, 0.4e-9)
    # a pulse ending after the first edge of each cycle moves the count to its second edge, 1 ns later
    counted = agree.counted_edges(out, grid[3:7], grid + 0.5e-9)
    assert np.allclose(agree.paired_offsets(counted, grid[3:7]), 1.4e-9)


def test_counted_edges_need_the_right_count_in_the_settled_cycles():
    grid = 2e-9 + TREF * np.arange(8)
    out = ring_edges(grid, 0.4e-9, ratio=9)
    with pytest.raises(AgreementError):
        agree.counted_edges(out, grid[2:6], grid + 0.3e-9)


@pytest.mark.parametrize("pulses", [[], [1.0e-9], "two"])
def test_counted_edges_need_one_pulse_before_the_settled_cycles(pulses):
    grid = 2e-9 + TREF * np.arange(8)
    out = ring_edges(grid, 0.4e-9)
    if pulses == "two":
        pulses = [grid[2] + 0.3e-9, grid[2] + 0.5e-9]
    with pytest.raises(AgreementError):
        agree.counted_edges(out, grid[3:7], pulses)


def test_paired_offsets_fail_without_a_counted_edge_near_the_first_reference():
    references = 2e-9 + TREF * np.arange(5)
    with pytest.raises(AgreementError):
        agree.paired_offsets(references[2:] + 0.3e-9, references)
    with pytest.raises(AgreementError):
        agree.paired_offsets(references[:3] + 0.3e-9, references)
    with pytest.raises(AgreementError):
        agree.paired_offsets([], references)


def test_paired_offsets_keep_the_sign_of_a_late_edge():
    references = 2e-9 + TREF * np.arange(5)
    assert np.allclose(agree.paired_offsets(references + 0.3e-9, references), 0.3e-9)
    assert np.allclose(agree.paired_offsets(references - 0.3e-9, references), -0.3e-9)


# frequency lock from the balance runs

class Run:
    def __init__(self, vctrl, drift, cycles=4):
        references = 2e-9 + TREF * np.arange(cycles + 1)
        self.vctrl = vctrl
        self.run = dict(edges=references, out=self._edges(references, drift), time=np.array([0.0, 1e-6]),
                        vectors={"v(xtop.vctrl)": np.array([vctrl, vctrl])})

    @staticmethod
    def _edges(references, drift):
        """A free-running ring that loses drift a cycle, pulled back onto its grid at each reference edge."""
        edges = []
        for start in references[:-1]:
            period = (TREF + drift) / 10
            edges += [start + 0.4e-9 + index * period for index in range(10)]
        edges.append(references[-1] + 0.4e-9)
        return np.array(edges)


def test_frequency_lock_from_two_balance_runs():
    # 1 ps a cycle per mV, zero drift at 0.85 V
    runs = [Run(0.848, 2e-12), Run(0.852, -2e-12)]
    vctrl, slope = agree.frequency_lock(runs, 10, 0.0)
    assert vctrl == pytest.approx(0.85, abs=2e-5)
    assert slope == pytest.approx(-1e-9, rel=0.01)


def test_frequency_lock_from_one_run_uses_the_fitted_gain():
    # at 100 MHz/V the 1.0 GHz ring loses 1 ps a cycle for each mV below its lock
    vctrl, slope = agree.frequency_lock([Run(0.849, 1e-12)], 10, 100e6)
    assert slope == pytest.approx(-1e-9)
    assert vctrl == pytest.approx(0.850, abs=2e-5)


def test_frequency_lock_needs_a_drift_that_falls_with_vctrl():
    with pytest.raises(AgreementError):
        agree.frequency_lock([Run(0.848, -2e-12), Run(0.852, 2e-12)], 10, 0.0)
    with pytest.raises(AgreementError):
        agree.frequency_lock([], 10, 100e6)


# model runs

@pytest.fixture(scope="module")
def nominal():
    parameters = Parameters.nominal()
    band = 16
    vctrl, slope = agree.model_balance(parameters, band)
    return parameters, band, vctrl, slope


def test_model_balance_puts_the_pfd_at_the_pump_balance(nominal):
    parameters, band, vctrl, slope = nominal
    pump = parameters.parts()["pump"]
    assert agree.model_offset(parameters, band, vctrl) == pytest.approx(pump.balance(), abs=1e-15)
    # more vctrl runs the ring ahead, so fb comes earlier and the net charge falls
    assert slope < 0


def test_model_balance_passes_over_a_slipped_divider():
    # bands four times as steep slip the divider against refd 20 mV above the lock, where the offset jumps
    # by a reference period and an end-to-end bracket has one sign
    parameters = Parameters.nominal()
    middle = parameters.tuning_vctrl.index(0.9)
    table = [[row[middle] * (1 + 4 * (value / row[middle] - 1)) for value in row] for row in parameters.tuning_hz]
    steep = parameters.replace(tuning_hz=table)
    lock = agree.model_vctrl_for_drift(steep, 16, 0.0)
    assert agree.model_offset(steep, 16, lock + 0.03) > TREF / 2
    vctrl, _ = agree.model_balance(steep, 16)
    assert agree.model_offset(steep, 16, vctrl) == pytest.approx(steep.parts()["pump"].balance(), abs=1e-15)


def test_model_balance_far_from_the_lock_of_a_flat_band():
    # a band at 42 MHz/V with refd 30 ps later puts the balance some 60 mV below the free-running lock
    parameters = Parameters.nominal()
    middle = parameters.tuning_vctrl.index(0.9)
    table = [[row[middle] * (1 + 0.3 * (value / row[middle] - 1)) for value in row] for row in parameters.tuning_hz]
    flat = parameters.replace(tuning_hz=table, refd_delay=parameters.refd_delay + 30e-12)
    lock = agree.model_vctrl_for_drift(flat, 16, 0.0)
    vctrl, _ = agree.model_balance(flat, 16)
    assert lock - vctrl > 0.04
    assert agree.model_offset(flat, 16, vctrl) == pytest.approx(flat.parts()["pump"].balance(), abs=1e-15)


def test_model_injection_step_pulls_back_by_its_slope(nominal):
    parameters, band, vctrl, _ = nominal
    offsets, samples = agree.model_step(parameters, band, vctrl, agree.INJECTION_STEP, agree.INJECTION_CYCLES, True)
    response = agree.step_response(offsets)
    assert response.size == agree.INJECTION_CYCLES
    # a late reference leaves the counted edge early by the step less the first pull
    assert -50e-12 < response[0] < -20e-12
    # successive errors shrink by one less the phase-response slope near lock
    ratio = response[2] / response[1]
    assert 0.4 < ratio < 0.8
    assert abs(response[-1]) < 0.02 * abs(response[0])


def test_model_open_step_slows_the_ring(nominal):
    parameters, band, _, _ = nominal
    lock = agree.model_vctrl_for_drift(parameters, band, 0.0)
    offsets, samples = agree.model_step(parameters, band, lock, agree.OPEN_STEP, 40, False)
    phase = agree.step_response(offsets)
    vctrl = agree.step_response(samples)
    # the counted edge is a whole step early at first, and the loop pulls it back
    assert phase[0] == pytest.approx(-1e-9, abs=20e-12)
    assert abs(phase[-1]) < 0.5e-9
    # a late reference leaves fb first, so the pump pulls vctrl down
    assert vctrl[agree.peak_passed(vctrl)] < 0


def test_model_drift_moves_vctrl_by_the_fitted_gain(nominal):
    parameters, band, _, _ = nominal
    tuning = parameters.parts()["tuning"]
    lock = agree.model_vctrl_for_drift(parameters, band, 0.0)
    slow = agree.model_vctrl_for_drift(parameters, band, 1e-12)
    assert tuning.frequency(band, lock) == pytest.approx(1e9, rel=1e-12)
    # a ring that loses 1 ps in 10 ns runs 1e-4 slow
    assert (lock - slow) * tuning.gain(band, lock) == pytest.approx(1e5, rel=0.01)


def test_model_is_matched_on_the_settled_slope(nominal):
    parameters, band, _, _ = nominal
    found = []
    for slope in (0.8e-12, -0.8e-12):
        vctrl = agree.model_vctrl_for_slope(parameters, band, slope)
        offsets, _ = agree.model_step(parameters, band, vctrl, agree.OPEN_STEP, 5, False)
        assert agree.settled_slope(offsets) == pytest.approx(slope, abs=0.01e-12)
        found.append(vctrl)
    # a ring that falls behind runs at a lower vctrl
    assert found[0] < found[1]


def test_settled_slope_of_a_known_ramp():
    assert agree.settled_slope([1e-12, 3e-12, 5e-12, 40e-12]) == pytest.approx(2e-12)
    assert agree.settled_slope([5e-12, 3e-12, 1e-12, -40e-12]) == pytest.approx(-2e-12)
    with pytest.raises(AgreementError):
        agree.settled_slope([1e-12])
    with pytest.raises(AgreementError):
        agree.settled_slope([1e-12, math.nan, 2e-12])


def test_the_bench_fails_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--agree"], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "agree bench failed" in result.stderr
    assert "phase_step_error_pct" not in result.stdout
