import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import prc  # noqa: E402
import ring  # noqa: E402


def test_inband_known_answer():
    assert ring.inband(1e9, 0.96e9, 1.05e9) == pytest.approx(4.0)
    assert ring.inband(1e9, 0.97e9, 1.02e9) == pytest.approx(2.0)


def test_inband_outside_is_negative():
    assert ring.inband(1e9, 1.01e9, 1.08e9) == pytest.approx(-1.0)


def test_overlap_of_ordered_neighbours():
    ranges = {9: (1.00e9, 1.08e9), 10: (0.97e9, 1.05e9), 11: (0.94e9, 1.02e9)}
    assert ring.overlap(1e9, ranges, 10) == pytest.approx(5.0)


@pytest.mark.parametrize("faster, slower", [((0.99e9, 1.07e9), (0.94e9, 1.02e9)), ((1.00e9, 1.08e9), (0.95e9, 1.03e9))])
def test_overlap_takes_the_smaller_side_in_both_orders(faster, slower):
    ranges = {9: faster, 10: (0.97e9, 1.05e9), 11: slower}
    expected = min(min(1.05e9, faster[1]) - max(0.97e9, faster[0]), min(1.05e9, slower[1]) - max(0.97e9, slower[0]))
    assert ring.overlap(1e9, ranges, 10) == pytest.approx(expected / 1e9 * 100)


def test_overlap_of_a_swapped_neighbour_is_negative():
    ranges = {9: (0.94e9, 1.02e9), 10: (0.97e9, 1.05e9), 11: (1.00e9, 1.08e9)}
    assert ring.overlap(1e9, ranges, 10) < 0


def test_overlap_without_neighbours_fails():
    with pytest.raises(ring.BenchError):
        ring.overlap(1e9, {10: (0.97e9, 1.05e9)}, 10)


def test_prc_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 4001)
    wave = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * (time - 0.1e-9))
    rising = prc.crossings(time, wave, 0.9, rising=True)
    falling = prc.crossings(time, wave, 0.9, rising=False)
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-14)
    assert np.allclose(np.diff(rising), 1e-9, atol=1e-14)
    assert falling[0] - rising[0] == pytest.approx(0.5e-9, abs=1e-14)


def synthetic_prc(beta, period=1e-9, points=40):
    """A late edge is pulled earlier by beta times its lateness, wrapped at half a period."""
    offsets = np.linspace(-period / 2, period / 2, points, endpoint=False) + period / (2 * points)
    return offsets, beta * offsets


@pytest.mark.parametrize("beta", [0.4, 0.2])
def test_operating_slope_known_answer(beta):
    offsets, shifts = synthetic_prc(beta)
    crossing, slope = prc.operating_slope(offsets, shifts, 1e-9)
    assert slope == pytest.approx(beta, rel=1e-6)
    assert abs(crossing) < 1e-12


def test_operating_slope_of_a_reversed_curve_fails():
    offsets, shifts = synthetic_prc(0.4)
    with pytest.raises(prc.BenchError):
        prc.operating_slope(offsets, shifts + 0.6e-9, 1e-9)


def test_overlap_with_a_neighbour_below_the_window_is_negative():
    ranges = {9: (1.00e9, 1.08e9), 10: (0.97e9, 1.05e9), 11: (0.0, 0.0)}
    assert ring.overlap(1e9, ranges, 10) < -90


def test_a_best_band_that_does_not_oscillate_fails():
    with pytest.raises(ring.BenchError):
        ring.oscillating({10: (0.0, 1.05e9)}, 10, "1000 MHz")


def test_best_code_takes_the_nearer_bracket_member_in_both_orders():
    assert ring.best_code(1e9, 15, 1.01e9, 16, 0.97e9) == 15
    assert ring.best_code(1e9, 15, 1.04e9, 16, 0.99e9) == 16


def test_best_code_falls_back_to_the_nearest_visited_code():
    assert ring.best_code(1e9, 0, -1, 1, -1, visited={16: 0.89e9, 24: 0.75e9, 0: -1}) == 16


def test_best_code_with_nothing_oscillating_fails():
    with pytest.raises(ring.BenchError):
        ring.best_code(1e9, 0, -1, 1, -1, visited={0: -1})
