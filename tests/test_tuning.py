import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate
from scipy.interpolate import PchipInterpolator

from ammolite import model
from ammolite.model import FLOOR_SHARE, TUNING_VCTRL, Analog, Curve, LoopFilter, ModelError, Parameters, Tuning

CASES = Path(__file__).resolve().parent / "cases"
R, C1, C2, PRESET_R, VPRESET = 17.6e3, 202e-12, 7.6e-12, 26e3, 0.9


def knee():
    """Band 15 of the drawn ring at tt_27c_1v80: vctrl (V) and frequency (Hz)."""
    rows = np.loadtxt(CASES / "ring_tuning_tt_band15.csv", delimiter=",", comments="#", skiprows=2)
    return rows[:, 0], rows[:, 1] * 1e9


def knee_tuning():
    points, values = knee()
    return Tuning(points, [values * (1 - 0.01 * code) for code in range(model.BANDS)], 0.0, 1.8)


def test_the_case_is_the_nine_point_grid():
    points, values = knee()
    assert np.allclose(points, TUNING_VCTRL)
    assert values[0] == pytest.approx(0.9711e9)
    assert values[-1] == pytest.approx(1.1103e9)


@pytest.mark.parametrize("left_out", range(9))
def test_the_law_finds_a_left_out_point_of_the_knee(left_out):
    points, values = knee()
    keep = np.arange(points.size) != left_out
    curve = Curve(points[keep], values[keep])
    assert curve.frequency(points[left_out]) == pytest.approx(values[left_out], rel=0.005)


def test_the_law_from_every_other_point_finds_the_rest():
    points, values = knee()
    curve = Curve(points[::2], values[::2])
    for v, value in zip(points[1::2], values[1::2]):
        assert curve.frequency(v) == pytest.approx(value, rel=0.005)


def test_a_line_or_a_quadratic_through_three_points_misses_the_knee():
    points, values = knee()
    three = [0, 4, 8]
    for degree in (1, 2):
        fitted = np.polyval(np.polyfit(points[three], values[three], degree), points)
        assert np.max(np.abs(fitted / values - 1)) > 0.005


def test_the_law_passes_through_its_points_and_stays_monotonic():
    points, values = knee()
    curve = Curve(points, values)
    assert [curve.frequency(v) for v in points] == pytest.approx(values.tolist(), rel=1e-14)
    dense = np.linspace(-0.5, 2.5, 3001)
    frequencies = np.array([curve.frequency(v) for v in dense])
    assert np.all(np.diff(frequencies) > 0)
    assert np.all([curve.gain(v) > 0 for v in dense])


def test_inner_pieces_follow_pchip():
    # the end slopes differ from scipy's three-point rule, so only pieces between inner points are compared
    points, values = knee()
    curve = Curve(points, values)
    reference = PchipInterpolator(points, values)
    for v in np.linspace(points[1], points[-2], 141):
        assert curve.frequency(v) == pytest.approx(float(reference(v)), rel=1e-13)
        assert curve.gain(v) == pytest.approx(float(reference(v, 1)), rel=1e-9)


def test_uneven_points_follow_pchip():
    points = np.array([0.5, 0.55, 0.7, 0.8, 1.0, 1.05, 1.2, 1.25, 1.3])
    values = np.interp(points, *knee()) * (1 + 0.02 * (points - 0.5) ** 2)
    curve = Curve(points, values)
    reference = PchipInterpolator(points, values)
    for v in np.linspace(points[1], points[-2], 141):
        assert curve.frequency(v) == pytest.approx(float(reference(v)), rel=1e-13)


def test_gain_of_a_known_curve():
    # steps of 10 and 30 MHz/V either side of 0.6 V: the harmonic mean 15 MHz/V there, each end step at the ends
    points = [0.5, 0.6, 0.7]
    curve = Curve(points, [1.0e9, 1.001e9, 1.004e9])
    assert curve.gain(0.6) == pytest.approx(15e6, rel=1e-12)
    assert curve.gain(0.5) == pytest.approx(10e6, rel=1e-12)
    assert curve.gain(0.7) == pytest.approx(30e6, rel=1e-12)
    for v in (0.53, 0.61, 0.68):
        numeric = (curve.frequency(v + 1e-6) - curve.frequency(v - 1e-6)) / 2e-6
        assert curve.gain(v) == pytest.approx(numeric, rel=1e-6)


def test_a_straight_table_gives_a_straight_law():
    curve = Curve(TUNING_VCTRL, [0.9e9 + 150e6 * v for v in TUNING_VCTRL])
    for v in (0.55, 0.93, 1.27):
        assert curve.frequency(v) == pytest.approx(0.9e9 + 150e6 * v, rel=1e-14)
        assert curve.gain(v) == pytest.approx(150e6, rel=1e-9)
    assert curve.vctrl_for(0.9e9 + 150e6 * 0.777, 0.5, 1.3) == pytest.approx(0.777, abs=1e-11)
    assert curve.vctrl_for(1.2e9, 0.5, 1.3) is None
    assert curve.vctrl_for(0.9e9, 0.5, 1.3) is None


def test_vctrl_for_inverts_the_knee():
    points, values = knee()
    curve = Curve(points, values)
    for frequency in (0.972e9, 1.0e9, 1.1e9):
        vctrl = curve.vctrl_for(frequency, 0.0, 1.8)
        assert curve.frequency(vctrl) == pytest.approx(frequency, rel=1e-12)
    # 1.0 GHz lies in the step from 0.9 to 1.0 V, 0.1 of the way up from 0.9983 GHz
    assert 0.91 < curve.vctrl_for(1.0e9, 0.0, 1.8) < 0.92


def test_the_ends_run_on_as_lines_with_a_floor():
    points, values = knee()
    curve = Curve(points, values)
    low_step = (values[1] - values[0]) / 0.1
    high_step = (values[-1] - values[-2]) / 0.1
    assert curve.frequency(0.2) == pytest.approx(values[0] - 0.3 * low_step, rel=1e-12)
    assert curve.frequency(1.8) == pytest.approx(values[-1] + 0.5 * high_step, rel=1e-12)
    assert curve.gain(0.0) == pytest.approx(low_step, rel=1e-9)
    assert curve.gain(1.8) == pytest.approx(high_step, rel=1e-9)
    # the line below reaches the floor about 27 V below the table, and stays there
    floor = FLOOR_SHARE * values[0]
    below = 0.5 - (values[0] - floor) / low_step
    assert curve.frequency(below - 1.0) == pytest.approx(floor, rel=1e-12)
    assert curve.frequency(below + 1.0) == pytest.approx(floor + low_step, rel=1e-9)
    assert curve.gain(below - 1.0) == 0


def test_a_falling_band_is_refused_by_name():
    points, values = knee()
    table = [values.copy() for _ in range(model.BANDS)]
    table[7][4] = table[7][3]
    with pytest.raises(ModelError, match=r"band 7 .*0\.800 V to 0\.900 V"):
        Tuning(points, table, 0.0, 1.8)
    table[7] = values[::-1].copy()
    with pytest.raises(ModelError, match=r"band 7 .*does not rise from 0\.500 V"):
        Tuning(points, table, 0.0, 1.8)


@pytest.mark.parametrize("missing", [math.nan, None, -1.0, "fast"])
def test_a_missing_point_is_refused_by_name(missing):
    points, values = knee()
    table = [values.tolist() for _ in range(model.BANDS)]
    table[12][6] = missing
    with pytest.raises(ModelError, match=r"band 12 .*1\.100 V"):
        Tuning(points, table, 0.0, 1.8)


def test_a_short_or_ragged_table_is_refused():
    points, values = knee()
    with pytest.raises(ModelError, match="at least 9"):
        Tuning([0.5, 0.9, 1.3], [[1.0e9, 1.01e9, 1.02e9]] * model.BANDS, 0.0, 1.8)
    with pytest.raises(ModelError, match="at least 9"):
        Tuning(points[::-1], [values] * model.BANDS, 0.0, 1.8)
    table = [values.tolist() for _ in range(model.BANDS)]
    table[40] = table[40][:8]
    with pytest.raises(ModelError, match="band 40 "):
        Tuning(points, table, 0.0, 1.8)
    with pytest.raises(ModelError, match="64 bands"):
        Tuning(points, [values] * 10, 0.0, 1.8)
    with pytest.raises(ModelError, match="vctrl range"):
        Tuning(points, [values] * model.BANDS, 0.6, 1.8)


def trajectories():
    """Filter trajectories that cross knots: rising, falling, turning back, under preset, beyond the table."""
    filter_ = LoopFilter(R, C1, C2, PRESET_R, VPRESET)
    starts = [(0.62, 1.25, 0.0, False), (1.28, 0.55, 0.0, False), (0.95, 0.95, 40e-6, False),
              (1.02, 1.00, -60e-6, False), (1.25, 0.95, 5e-6, False), (0.6, 0.9, -5e-6, False),
              (0.0, 0.0, 0.0, True), (1.6, 1.7, 2e-6, True), (1.2, 0.2, 0.0, True), (0.5, 1.5, 0.0, True),
              (0.3, 1.5, 0.0, False), (-0.2, -0.1, 25e-6, False)]
    return [filter_.trajectory(vctrl, zero, current, preset) for vctrl, zero, current, preset in starts]


@pytest.mark.parametrize("index", range(12))
def test_phase_integral_against_quad(index):
    # Curve.cycles is exact but for rounding; the stated bound is 1e-12 of the integral, checked here at 1e-11
    curve = Curve(*knee())
    trajectory = trajectories()[index]
    for span in (2e-10, 10e-9, 0.4e-6, 5e-6):
        edges = [0.0, span]
        turn = trajectory.turn()
        if turn is not None and turn < span:
            edges.insert(1, turn)
        expected = sum(integrate.quad(lambda t: curve.frequency(trajectory.vctrl(t)), low, high, epsabs=0,
                                      epsrel=1e-13, limit=400)[0] for low, high in zip(edges, edges[1:]))
        assert curve.cycles(trajectory, span) == pytest.approx(expected, rel=1e-11, abs=1e-9)


def test_the_chosen_trajectories_cross_knots_and_turn():
    curve = Curve(*knee())
    crossed, turned = 0, 0
    for trajectory in trajectories():
        span = 5e-6
        values = [trajectory.vctrl(t) for t in np.linspace(0, span, 501)]
        pieces = {int(np.searchsorted(curve.knots, value, side="right")) for value in values}
        crossed += len(pieces) > 2
        turned += trajectory.turn() is not None and trajectory.turn() < span
    assert crossed >= 8
    assert turned >= 4


def test_phase_integral_of_a_flat_span_is_the_frequency_times_time():
    curve = Curve(*knee())
    trajectory = LoopFilter(R, C1, C2, PRESET_R, VPRESET).trajectory(0.95, 0.95, 0.0, False)
    assert curve.cycles(trajectory, 7e-9) == pytest.approx(curve.frequency(0.95) * 7e-9, rel=1e-14)
    assert curve.cycles(trajectory, 0.0) == 0.0


def test_the_model_locks_on_the_knee_where_the_law_puts_1_ghz():
    tuning = knee_tuning()
    parameters = Parameters.nominal().replace(tuning_hz=[[float(value) for value in row] for row in
                                                         [[tuning.frequency(code, v) for v in TUNING_VCTRL]
                                                          for code in range(model.BANDS)]])
    controls = dict(band=0, inj_en=0, ftl_en=0, preset=1, nsel=1, div_rst=1, pre_rst=0)
    analog = Analog(parameters, seed=3, vctrl=0.0)
    analog.advance(50e-6, controls)
    closed = dict(controls, preset=0, ftl_en=1, div_rst=0)
    analog.advance(150e-6, closed)
    assert analog.cycles_per_reference == 10
    assert analog.frequency == pytest.approx(1.0e9, rel=1e-4)
    assert analog.vctrl == pytest.approx(tuning.vctrl_for(0, 1.0e9, 0.0, 1.8), abs=2e-3)
