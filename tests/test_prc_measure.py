import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import prc  # noqa: E402

PERIOD = 1e-9


def dense(spread=0.1, points=25):
    """Coarse points over the whole cycle and dense ones near zero lateness, as the two runs give."""
    coarse = np.linspace(-0.5, 0.5, 24, endpoint=False) + 0.5 / 24
    fine = np.linspace(-spread, spread, points)
    return np.sort(np.concatenate([coarse, fine])) * PERIOD


def test_slope_and_crossing_through_scatter():
    rng = np.random.default_rng(1)
    offsets = dense()
    shifts = 0.4 * (offsets - 0.12 * PERIOD) + rng.normal(0.0, 1e-12, offsets.size)
    crossing, slope = prc.operating_slope(offsets, shifts, PERIOD)
    assert crossing == pytest.approx(0.12 * PERIOD, abs=3e-12)
    assert slope == pytest.approx(0.4, abs=0.02)


def test_a_falling_curve_has_no_operating_point():
    offsets = dense()
    with pytest.raises(prc.BenchError):
        prc.operating_slope(offsets, -0.4 * offsets, PERIOD)


def test_two_separate_crossings_fail():
    offsets = dense()
    shifts = 0.1 * PERIOD * np.sin(4 * np.pi * offsets / PERIOD)
    with pytest.raises(prc.BenchError):
        prc.operating_slope(offsets, shifts, PERIOD)


@pytest.mark.parametrize("beta", [0.4, 0.2])
def test_least_slope_of_a_straight_curve(beta):
    offsets = dense()
    assert prc.least_slope(offsets, beta * offsets, PERIOD, 0.0) == pytest.approx(beta, rel=1e-6)


def test_least_slope_finds_a_flat_zone():
    offsets = dense()
    shifts = 0.4 * np.minimum(offsets, 0.0) + 0.4 * np.maximum(offsets - 0.06 * PERIOD, 0.0)
    assert prc.least_slope(offsets, shifts, PERIOD, 0.03 * PERIOD) < 0.05


def test_least_slope_needs_dense_points():
    offsets = np.linspace(-0.5, 0.5, 24, endpoint=False) * PERIOD
    with pytest.raises(prc.BenchError):
        prc.least_slope(offsets, 0.4 * offsets, PERIOD, 0.0)


def test_aimed_edges_land_around_the_crossing_and_follow_the_shift():
    warm = 20e-9 + PERIOD * np.arange(6)
    periods = np.array([[0.0, PERIOD], [1.0, PERIOD]])
    offsets = np.linspace(-0.5, 0.5, 40) * PERIOD
    delay, crossing = 0.3e-9, 0.15e-9
    for shift in (0.0, 20e-12):
        edges = prc.aimed_edges(warm, periods, offsets, np.full(offsets.size, shift), crossing, delay, 21e-9)
        assert len(edges) == prc.FINE_PULSES
        assert edges[0] + delay >= 21e-9
        lateness = []
        target = warm[-1]
        for index, pad in enumerate(edges):
            pulse = pad + delay
            count = np.round((pulse - warm[-1] + index * shift) / PERIOD)
            lateness.append(warm[-1] + count * PERIOD - index * shift - pulse)
        lateness = np.array(lateness)
        assert np.all(np.abs(lateness - crossing) <= prc.FINE_SPAN * PERIOD + 1e-15)
        assert np.ptp(lateness) > prc.FINE_SPAN * PERIOD


def test_points_in_any_order():
    offsets = dense()
    shifts = 0.4 * (offsets - 0.05 * PERIOD)
    order = np.random.default_rng(2).permutation(offsets.size)
    assert prc.operating_slope(offsets[order], shifts[order], PERIOD) == pytest.approx(
        prc.operating_slope(offsets, shifts, PERIOD))
