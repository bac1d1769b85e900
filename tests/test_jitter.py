import math

import numpy as np
import pytest

from ammolite import jitter
from ammolite.jitter import JitterError

PERIOD = 1e-9
FREF = 100e6


def kicked_differences(shifts, kick_times, tau=2.0, count=400):
    """Six edge series of a ring at PERIOD and their lateness against a quiet copy: each kick's shift is reached
    through an exponential tail of `tau` periods that starts at a tenth of it."""
    edges, differences = [], []
    for offset in np.arange(6) * PERIOD / 6:
        times = offset + np.arange(count) * PERIOD
        lateness = np.zeros(count)
        for time, shift in zip(kick_times, shifts):
            after = times > time
            lateness += np.where(after, shift * (1 - 0.9 * np.exp(-(times - time) / (tau * PERIOD))), 0.0)
        edges.append(times)
        differences.append(lateness)
    return edges, differences


def test_settled_shifts_recover_known_kicks():
    kick_times = 10e-9 + np.arange(20) * 5 * PERIOD + 0.37e-9
    shifts = 1e-12 * np.sin(np.arange(20) + 0.5)
    edges, differences = kicked_differences(shifts, kick_times)
    found, tau, residual = jitter.settled_shifts(edges, differences, kick_times, PERIOD)
    assert tau == pytest.approx(2.0)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_settled_shifts_leave_out_an_edge_inside_the_next_kick():
    # an edge 5 ps before a kick's centroid lies within the kick's 20 ps pulse, which moves it already
    kick_times = 10e-9 + np.arange(6) * 5 * PERIOD + 0.37e-9
    shifts = 1e-12 * np.array([1.0, -2.0, 0.5, 3.0, -1.0, 2.0])
    edges, differences = kicked_differences(shifts, kick_times)
    for kick in range(1, len(kick_times)):
        time = kick_times[kick] - 0.005 * PERIOD
        settled = sum(shift * (1 - 0.9 * math.exp(-(time - start) / (2.0 * PERIOD)))
                      for start, shift in zip(kick_times[:kick], shifts[:kick]))
        index = np.searchsorted(edges[0], time)
        edges[0] = np.insert(edges[0], index, time)
        differences[0] = np.insert(differences[0], index, settled + 0.5 * shifts[kick])
    found, _, residual = jitter.settled_shifts(edges, differences, kick_times, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_settled_shifts_keep_sign():
    kick_times = 10e-9 + np.arange(4) * 5 * PERIOD
    shifts = np.array([2e-12, -1e-12, 0.5e-12, -3e-12])
    found, _, _ = jitter.settled_shifts(*kicked_differences(shifts, kick_times), kick_times, PERIOD)
    assert np.sign(found).tolist() == [1, -1, 1, -1]


def test_settled_shifts_fail_on_bad_input():
    kick_times = np.array([10e-9, 10.5e-9])
    edges, differences = kicked_differences([1e-12, 1e-12], kick_times)
    with pytest.raises(JitterError):
        jitter.settled_shifts(edges, differences, kick_times, PERIOD)
    with pytest.raises(JitterError):
        jitter.settled_shifts([], [], np.array([1e-9]), PERIOD)
    edges, differences = kicked_differences([1e-12], np.array([10e-9]))
    differences[2][50] = np.nan
    with pytest.raises(JitterError):
        jitter.settled_shifts(edges, differences, np.array([10e-9]), PERIOD)


def test_kick_phases_after_reference_edge():
    edges = np.arange(10) * PERIOD
    phases = jitter.kick_phases(np.array([3.25e-9, 5.9e-9]), edges, PERIOD)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(JitterError):
        jitter.kick_phases(np.array([-1e-9]), edges, PERIOD)


def test_periodic_interpolation_wraps_in_any_order():
    grid = np.array([0.0, 0.5, 0.95])
    forward = jitter.periodic([0.1, 0.4, 0.9], [1.0, 4.0, 9.0], grid)
    backward = jitter.periodic([0.9, 0.4, 0.1], [9.0, 4.0, 1.0], grid)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx([5.0, 5.0, 7.0])
    with pytest.raises(JitterError):
        jitter.periodic([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], grid)


def test_noise_fit_white_and_flicker():
    frequency = np.logspace(3, 9, 31)
    white, flicker = 4e-24, 2e-18
    found_white, found_flicker, error = jitter.fit_noise(frequency, white + flicker / frequency)
    assert found_white == pytest.approx(white, rel=1e-3)
    assert found_flicker == pytest.approx(flicker, rel=1e-3)
    assert error < 1e-3
    with pytest.raises(JitterError):
        jitter.fit_noise(frequency, np.full(31, np.nan))
    with pytest.raises(JitterError):
        jitter.fit_noise(frequency[:2], np.ones(2))


def test_timing_rate_by_hand():
    grid = np.arange(100) / 100
    isf = np.array([np.ones(100), np.zeros(100), np.zeros(100)]) * 1e3
    noise = np.full((3, 100), 2e-24)
    white, flicker = jitter.timing_rate(isf, noise, noise)
    assert white == pytest.approx(1e6 * 2e-24)
    assert flicker == pytest.approx(1e6 * 2e-24)

    # a sensitivity without DC takes no flicker
    sine = np.tile(np.sin(2 * math.pi * grid), (3, 1)) * 1e3
    white, flicker = jitter.timing_rate(sine, noise, noise)
    assert white == pytest.approx(3 * 0.5e6 * 2e-24)
    assert flicker == pytest.approx(0, abs=1e-40)
    with pytest.raises(JitterError):
        jitter.timing_rate(isf, noise * np.nan, noise)


def test_common_rate_adds_nodes_with_sign():
    isf = np.full((3, 50), 1e3)
    transfer = np.full((3, 50), 2.0)
    density = np.full((3, 50, 4), 4.0 * 1e-24)
    rate, source = jitter.common_rate(isf, transfer, density)
    assert source == pytest.approx(np.full(4, 1e-24))
    assert rate == pytest.approx(np.full(4, (3 * 1e3 * 2.0) ** 2 * 1e-24))

    # a transfer of opposite sign on one node takes its share away
    transfer[1] = -2.0
    rate, _ = jitter.common_rate(isf, transfer, density)
    assert rate == pytest.approx(np.full(4, (1e3 * 2.0) ** 2 * 1e-24))
    with pytest.raises(JitterError):
        jitter.common_rate(isf, np.zeros((3, 50)), density)


def test_injection_high_pass_by_hand():
    beta, white = 0.4, 1e-20
    low, nyquist = jitter.ring_locked(np.array([1e3, FREF / 2]), FREF, beta, jitter.Rate(white, 0.0))
    assert low == pytest.approx(white / FREF ** 2 / beta ** 2, rel=1e-2)
    assert nyquist == pytest.approx(white / FREF ** 2 / (2 - beta) ** 2, rel=1e-2)

    # flicker drift at low frequency follows its own 1/f, the period's window taking T^2
    drift = jitter.drift_per_cycle(np.array([1e3]), FREF, jitter.Rate(0.0, 1e-12))[0]
    assert drift == pytest.approx(1e-12 / 1e3 / FREF ** 2, rel=1e-3)


def test_free_running_phase_noise_by_hand():
    value = jitter.free_running_l(np.array([1e6]), 1e9, jitter.Rate(1e-18, 0.0))[0]
    assert value == pytest.approx(10 * math.log10((2 * math.pi * 1e9) ** 2 * 1e-18 / (2 * math.pi * 1e6) ** 2 / 2))


def test_edge_noise_integrates_to_its_variance():
    frequency = np.logspace(0, math.log10(FREF / 2), 4000)
    density = jitter.edge_timing(frequency, FREF, (1e-13) ** 2, 0.0)
    assert jitter.integrate(frequency, density, band=(1.0, FREF / 2)) == pytest.approx(1e-13, rel=1e-6)


def test_integration_limits():
    frequency = jitter.band_grid()
    assert frequency[0] == pytest.approx(10e3) and frequency[-1] == pytest.approx(50e6)
    value = jitter.integrate(frequency, np.full(frequency.size, 1e-30))
    assert value == pytest.approx(math.sqrt(1e-30 * (50e6 - 10e3)), rel=1e-5)
    with pytest.raises(JitterError):
        jitter.integrate(frequency[frequency < 20e6], np.full(np.count_nonzero(frequency < 20e6), 1e-30))
    with pytest.raises(JitterError):
        jitter.integrate(frequency, np.full(frequency.size, np.inf))


def test_rate_table_is_zero_beyond_its_range():
    rate = jitter.Rate(1e-20, 0.0, np.array([1e3, 1e6]), np.array([1e-16, 1e-18]))
    low, middle, high = rate(np.array([1e3, 1e4, 1e9]))
    assert low == pytest.approx(1e-16 + 1e-20)
    assert middle == pytest.approx(1e-20 + 10 ** (-16 - 2 / 3), rel=1e-6)
    assert high == pytest.approx(1e-20)


def test_stage_timing_by_hand():
    # 100 fF through 0.9 V at 100 uA takes 0.9 ns; white 1e-23 A^2/Hz gathers 4.5e-33 C^2 over it
    variance, coefficient = jitter.stage_timing(100e-6, 100e-15, 1.8, 1e-23, 2e-17)
    assert variance == pytest.approx(1e-23 * 0.9e-9 / 2 / 1e-8)
    assert coefficient == pytest.approx(2e-17 * (0.9e-9 / 100e-6) ** 2)
    with pytest.raises(JitterError):
        jitter.stage_timing(0.0, 100e-15, 1.8, 1e-23, 0.0)
    with pytest.raises(JitterError):
        jitter.stage_timing(100e-6, 100e-15, 1.8, math.nan, 0.0)
