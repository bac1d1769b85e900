import math

import numpy as np
import pytest

from ammolite import measure


def square(frequency, duration, step, delay=0.0, duty=0.5):
    time = np.arange(0.0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_rising_and_falling_edges_differ_by_the_high_time():
    time, value = square(1e9, 20e-9, 1e-12, duty=0.3)
    rising = measure.crossings(time, value, 0.9, rising=True)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert np.allclose(np.diff(rising), 1e-9, atol=2e-12)
    assert falling[0] < rising[0]
    assert np.allclose(falling[1:6] - rising[:5], 0.3e-9, atol=2e-12)


def test_period_of_a_known_tone():
    time = np.linspace(0.0, 50e-9, 50001)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * 0.8e9 * time)
    edges = measure.crossings(time, value, 0.9)
    assert np.mean(measure.periods(edges)) == pytest.approx(1.25e-9, rel=1e-4)


def test_cycles_per_ref_counts_ten():
    out = np.arange(0.3e-9, 60e-9, 1e-9)
    ref = np.arange(5e-9, 55e-9, 10e-9)
    assert measure.cycles_per_ref(out, ref).tolist() == [10, 10, 10, 10]


def test_cycles_per_ref_swapped_inputs_fail():
    out = np.arange(0.3e-9, 60e-9, 1e-9)
    ref = np.arange(5e-9, 55e-9, 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.cycles_per_ref(ref, out)


def test_cycles_per_ref_sees_a_slip():
    out = np.concatenate([np.arange(0.3e-9, 25e-9, 1e-9), np.arange(25.3e-9, 60e-9, 1.1e-9)])
    ref = np.arange(5e-9, 55e-9, 10e-9)
    counts = measure.cycles_per_ref(out, ref)
    assert counts[0] == 10 and min(counts) == 9


def locked_edges(free_period, ratio, cycles, beta_shift):
    """Ring of free period `free_period` whose first edge of every reference cycle is pulled onto the reference."""
    edges = []
    for cycle in range(cycles):
        start = cycle * ratio * 1e-9
        edges.extend(start + beta_shift + free_period * np.arange(ratio))
    edges.append(cycles * ratio * 1e-9 + beta_shift)
    return np.array(edges)


def test_correction_has_the_sign_and_size_of_the_period_error():
    slow = locked_edges(1.003e-9, 10, 6, 0.0)
    fast = locked_edges(0.997e-9, 10, 6, 0.0)
    ref = np.arange(0.0, 6e-8 + 1e-12, 1e-8) - 0.2e-9
    ref = ref[ref >= 0]
    assert np.allclose(measure.corrections(slow, ref, 10), 30e-12, atol=1e-13)
    assert np.allclose(measure.corrections(fast, ref, 10), -30e-12, atol=1e-13)


def test_correction_ignores_the_two_periods_around_the_pulled_edge():
    periods = np.tile([1e-9 - 6e-12, 1e-9 + 5e-12, 1e-9 - 0.7e-12, 1e-9 + 0.5e-12, 1e-9 - 0.3e-12,
                       1e-9 + 0.3e-12, 1e-9 - 0.2e-12, 1e-9 + 0.2e-12, 1e-9 + 0.5e-12, 1e-9 - 0.3e-12], 8)
    edges = np.concatenate([[0.0], np.cumsum(periods)]) + 0.3e-9 - 1e-8
    ref = np.arange(0.0, 6e-8, 1e-8)
    expected = 10 * np.mean(periods[2:10]) - np.sum(periods[:10])
    assert np.allclose(measure.corrections(edges, ref, 10), expected, atol=1e-15)
    assert expected == pytest.approx(1.0e-12, abs=1e-15)


def test_correction_refuses_a_wrong_ratio():
    edges = locked_edges(1.003e-9, 10, 6, 0.0)
    ref = np.arange(0.0, 5e-8, 1e-8) + 0.5e-9
    with pytest.raises(measure.MeasurementError):
        measure.corrections(edges, ref, 8)


def test_spur_of_a_known_phase_tone():
    amplitude = 0.02
    index = np.arange(2000)
    ideal = index * 1e-9
    edges = ideal + amplitude / (2 * math.pi * 1e9) * np.cos(2 * math.pi * 1e8 * ideal)
    assert measure.spur_dbc(edges, 1e8) == pytest.approx(20 * math.log10(amplitude / 2), abs=0.05)


def test_spur_of_a_sawtooth_matches_f0_epsilon():
    epsilon = 20e-12
    edges = locked_edges(1e-9 + epsilon / 10, 10, 100, 0.0)[:-1]
    assert measure.spur_dbc(edges, 1e8) == pytest.approx(20 * math.log10(1e9 * epsilon), abs=0.3)


def test_spur_twice_the_error_is_six_db_higher():
    small = measure.spur_dbc(locked_edges(1e-9 + 1e-12, 10, 100, 0.0)[:-1], 1e8)
    large = measure.spur_dbc(locked_edges(1e-9 + 2e-12, 10, 100, 0.0)[:-1], 1e8)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_needs_whole_reference_cycles():
    edges = np.arange(0, 1055) * 1e-9
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(edges, 1e8)


def test_spur_of_a_clean_clock_fails_rather_than_reading_zero():
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(np.arange(0, 1000) * 1e-9, 1e8)


def test_fm_estimate():
    value = measure.fm_spur_dbc(100e6, 1e-3, 100e6)
    assert value == pytest.approx(20 * math.log10(2 * math.pi * 100e6 * 1e-3 / (4 * math.pi * 100e6)))
    with pytest.raises(measure.MeasurementError):
        measure.fm_spur_dbc(100e6, 0.0, 100e6)


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == 3.0
    assert measure.worst(values, "max") == 7.0


def test_worst_refuses_nan_and_empty():
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(measure.MeasurementError):
        measure.worst([], "max")


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["v(out)"])


def test_wrdata_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1\n1e-9 0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["v(out)", "v(ref)"])


def test_wrdata_reads_two_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 0 0 1.8\n1e-9 1.8 1e-9 0\n2e-9 0 2e-9 1.8\n")
    time, data = measure.read_wrdata(path, ["v(out)", "v(ref)"])
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert data["v(ref)"].tolist() == [1.8, 0, 1.8]


def test_crossings_refuses_mismatched_arrays():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_cycles_per_ref_holds_through_a_reference_step_onto_an_edge():
    index = np.arange(-5, 80)
    cycle = np.floor(index / 10)
    follow = np.where(cycle >= 4, 100e-12 * (1 - 0.6 ** (cycle - 3)), 0.0)
    out = index * 1e-9 + 5e-12 + follow
    ref = np.concatenate([np.arange(0.0, 40e-9, 10e-9), np.arange(40e-9, 75e-9, 10e-9) + 100e-12])
    assert measure.cycles_per_ref(out, ref).tolist() == [10] * 7


def test_boundaries_sit_midway_between_output_edges():
    out = np.arange(0.0, 60e-9, 1e-9) + 0.3e-9
    ref = np.arange(5e-9, 55e-9, 10e-9)
    assert np.allclose(measure.boundaries(out, ref) - ref, -0.2e-9, atol=1e-15)


def test_crossings_of_a_coarsely_sampled_edge_are_exact_to_a_tenth_of_a_picosecond():
    time = np.arange(0.0, 10e-9, 20e-12) + 3.7e-12
    value = 0.9 + 0.9 * np.tanh((np.sin(2 * math.pi * 1e9 * time)) * 2.0) / np.tanh(2.0)
    edges = measure.crossings(time, value, 0.9)
    assert np.allclose(edges - np.round(edges / 1e-9) * 1e-9, 0.0, atol=0.1e-12)
