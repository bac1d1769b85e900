import copy
import math

import numpy as np
import pytest
from scipy import integrate

from ammolite import model
from ammolite.model import Analog, LoopFilter, ModelError, Parameters, PhaseResponse, Pump

R, C1, C2 = 20e3, 100e-12, 5e-12


def test_filter_charge_sharing_without_current():
    tau = R * C1 * C2 / (C1 + C2)
    trajectory = LoopFilter(R, C1, C2, 50e3, 0.9).trajectory(1.0, 0.0, 0.0, False)
    for time in (0.0, 0.3 * tau, tau, 4 * tau):
        final = C2 / (C1 + C2)
        assert trajectory.vctrl(time) == pytest.approx(final + (1 - final) * math.exp(-time / tau), rel=1e-12)
        assert C1 * trajectory.zero(time) + C2 * trajectory.vctrl(time) == pytest.approx(C2, rel=1e-12)


def test_filter_ramp_under_constant_current():
    current = 10e-6
    trajectory = LoopFilter(R, C1, C2, 50e3, 0.9).trajectory(0.5, 0.5, current, False)
    late = 50 * R * C1
    # long after the step the zero lags vctrl by the current through R, and both rise at I / (C1 + C2)
    assert trajectory.vctrl(late) - trajectory.zero(late) == pytest.approx(current * R * C1 / (C1 + C2), rel=1e-9)
    slope = (trajectory.vctrl(late + 1e-9) - trajectory.vctrl(late)) / 1e-9
    assert slope == pytest.approx(current / (C1 + C2), rel=1e-6)


def ode(current, preset, preset_resistance=50e3, vpreset=0.9):
    def rates(_, state):
        vctrl, zero = state
        into = current - (vctrl - zero) / R - (preset * (vctrl - vpreset) / preset_resistance)
        return [into / C2, (vctrl - zero) / (R * C1)]
    return rates


@pytest.mark.parametrize("preset", [False, True])
def test_filter_matches_the_circuit_equations(preset):
    filter_ = LoopFilter(R, C1, C2, 50e3, 0.9)
    current, start = 7e-6, (0.2, 0.6)
    span = 3e-6
    solved = integrate.solve_ivp(ode(current, preset), (0, span), start, method="Radau", rtol=1e-11, atol=1e-13,
                                 dense_output=True)
    trajectory = filter_.trajectory(start[0], start[1], current, preset)
    for time in np.linspace(0, span, 7):
        vctrl, zero = solved.sol(time)
        assert trajectory.vctrl(time) == pytest.approx(vctrl, abs=1e-8)
        assert trajectory.zero(time) == pytest.approx(zero, abs=1e-8)


def test_preset_settles_to_vpreset_plus_current_drop():
    trajectory = LoopFilter(R, C1, C2, 50e3, 0.9).trajectory(0.0, 0.0, 1e-6, True)
    assert trajectory.vctrl(1e-3) == pytest.approx(0.9 + 1e-6 * 50e3, rel=1e-9)


def test_solve_finds_a_known_root_from_either_side():
    assert model.solve(lambda x: x ** 3 - 2, 0.0, 3.0, 1e-14) == pytest.approx(2 ** (1 / 3), abs=1e-13)
    assert model.solve(lambda x: 2 - x ** 3, 0.0, 3.0, 1e-14) == pytest.approx(2 ** (1 / 3), abs=1e-13)
    assert model.solve(lambda x: math.exp(-x / 7e-9) - 0.25, 0.0, 50e-9, 1e-20) == pytest.approx(7e-9 * math.log(4),
                                                                                             rel=1e-12)
    assert model.solve(lambda x: x - 1.0, 1.0, 2.0, 1e-12) == 1.0
    with pytest.raises(ModelError):
        model.solve(lambda x: x * x + 1, -1.0, 1.0, 1e-12)


def line_response(slope=0.4, centre=0.1):
    lateness = np.linspace(-0.45, 0.45, 19)
    shift = np.clip(slope * (lateness - centre), -0.3, 0.3)
    return PhaseResponse(lateness, shift)


def test_phase_response_interpolates_and_wraps():
    response = PhaseResponse([-0.4, -0.1, 0.2, 0.4], [-0.2, -0.05, 0.1, 0.3])
    assert response(-0.25) == pytest.approx(-0.125)
    assert response(0.3) == pytest.approx(0.2)
    # past the last point the curve runs to the first one, a period on
    assert response(0.5) == pytest.approx(0.3 + (-0.2 - 0.3) * 0.1 / 0.2)
    assert response(-0.5) == pytest.approx(response(0.5))
    assert response(1.2) == pytest.approx(response(0.2))


def test_operating_point_of_a_straight_response():
    lateness, slope = line_response(0.4, 0.1).operating_point()
    assert lateness == pytest.approx(0.1, abs=1e-9)
    assert slope == pytest.approx(0.4, rel=1e-9)


def test_a_response_of_the_wrong_sign_has_no_lock_point():
    lateness = np.linspace(-0.45, 0.45, 19)
    with pytest.raises(ModelError):
        PhaseResponse(lateness, -0.4 * (lateness - 0.1)).operating_point()


def test_phase_response_rejects_garbled_points():
    with pytest.raises(ModelError):
        PhaseResponse([0.1, 0.2, 0.3], [0.0, 0.1, 0.2])
    with pytest.raises(ModelError):
        PhaseResponse([-0.3, 0.1, 0.1, 0.3], [0.0, 0.1, 0.2, 0.1])
    with pytest.raises(ModelError):
        PhaseResponse([-0.3, 0.0, 0.1, 0.7], [0.0, 0.1, 0.2, 0.1])


def test_pump_charge_inside_and_beyond_its_curve():
    pump = Pump([-20e-12, 0.0, 20e-12], [-0.3e-15, 0.01e-15, 0.34e-15], 10e-6, 11e-6, 130e-12)
    assert pump.charge(10e-12) == pytest.approx(0.175e-15)
    assert pump.charge(30e-12) == pytest.approx(0.34e-15 + 10e-6 * 10e-12)
    assert pump.charge(-30e-12) == pytest.approx(-0.3e-15 - 11e-6 * 10e-12)
    assert pump.residual(10e-12) == pytest.approx(0.175e-15 - 10e-6 * 10e-12)
    assert pump.balance() == pytest.approx(-20e-12 * 0.01 / 0.31, rel=1e-9)
    assert pump.gain(5e-12) == pytest.approx(0.33e-15 / 20e-12)


def test_pump_rejects_a_curve_of_one_sign():
    with pytest.raises(ModelError):
        Pump([1e-12, 2e-12, 3e-12], [0.0, 1e-17, 2e-17], 10e-6, 10e-6, 100e-12)


def test_parameters_round_trip_through_a_dict():
    parameters = Parameters.nominal()
    again = Parameters.from_dict(parameters.to_dict())
    assert again == parameters


@pytest.mark.parametrize("change", [
    lambda values: values.pop("filter_c1"),
    lambda values: values.update(filter_c1=float("nan")),
    lambda values: values.update(pulse_delay="fast"),
    lambda values: values.update(tuning_hz=values["tuning_hz"][:10]),
    lambda values: values.update(prc_n10={"lateness": [0.1], "shift": [0.0]}),
    lambda values: values.update(colour="blue"),
])
def test_parameters_reject_missing_or_garbled_values(change):
    values = Parameters.nominal().to_dict()
    change(values)
    with pytest.raises((ModelError, TypeError)):
        Parameters.from_dict(values)


def fixed_ring(frequency, **changes):
    """Parameters with every band at one frequency, to within 1e-9 a volt."""
    table = [[frequency * (1 + 1e-9 * (v - 0.9)) for v in model.TUNING_VCTRL]] * model.BANDS
    return Parameters.nominal().replace(tuning_hz=table, **changes)


CONTROLS = dict(band=16, inj_en=0, ftl_en=0, preset=1, nsel=1, div_rst=1, pre_rst=0)


@pytest.mark.parametrize("frequency,nsel,count", [(1.0e9, 1, 160), (0.8e9, 0, 128)])
def test_prescaler_counts_a_window(frequency, nsel, count):
    analog = Analog(fixed_ring(frequency), seed=2, vctrl=0.9)
    controls = dict(CONTROLS, nsel=nsel)
    analog.advance(1e-6, controls)
    edges = analog.advance(1e-6 + 5.12e-6, controls)
    assert len(edges) == count
    assert np.allclose(np.diff(edges), 32 / frequency, rtol=1e-9)


def test_divider_gives_n_ring_cycles_per_reference():
    analog = Analog(fixed_ring(1.0e9), seed=1, vctrl=0.9)
    analog.advance(1e-6, dict(CONTROLS, div_rst=0, preset=0))
    assert analog.cycles_per_reference == 10


def test_injection_holds_a_fast_ring_at_drift_over_beta():
    beta = 0.4
    lateness = np.linspace(-0.45, 0.45, 19)
    response = dict(lateness=lateness.tolist(), shift=np.clip(beta * lateness, -0.3, 0.3).tolist())
    frequency = 1.002e9
    analog = Analog(fixed_ring(frequency, prc_n10=response), seed=4, vctrl=0.9)
    analog.advance(2e-6, dict(CONTROLS, inj_en=1))
    # a fast ring reaches its counted edge early by 10 periods' excess each cycle
    drift = 10 * (1 / 1.0e9 - 1 / frequency) * frequency
    assert analog.lateness * frequency == pytest.approx(-drift / beta, rel=1e-6)
    assert analog.correction * frequency == pytest.approx(-drift, rel=1e-6)


def test_reference_stops_and_restarts_on_its_grid():
    analog = Analog(fixed_ring(1.0e9), seed=1, vctrl=0.9)
    analog.advance(1e-6, CONTROLS)
    analog.reference_on = False
    analog.advance(2.0e-6, CONTROLS)
    stopped = analog.references
    analog.reference_on = True
    analog.advance(3.055e-6, CONTROLS)
    assert stopped == 101
    assert analog.references == stopped + 105


def test_forced_frequency_and_stopped_prescaler():
    analog = Analog(fixed_ring(1.0e9), seed=1, vctrl=0.9)
    analog.forced_frequency = 1.03e9
    analog.advance(1e-6, CONTROLS)
    edges = analog.advance(1e-6 + 5.12e-6, CONTROLS)
    assert len(edges) in (164, 165)
    analog.prescaler_stopped = True
    assert analog.advance(8e-6, CONTROLS) == []


def test_controls_must_be_complete():
    analog = Analog(Parameters.nominal())
    with pytest.raises(ModelError):
        analog.advance(1e-6, dict(CONTROLS, band=64))
    with pytest.raises(ModelError):
        analog.advance(1e-6, {key: value for key, value in CONTROLS.items() if key != "nsel"})
    with pytest.raises(ModelError):
        analog.advance(-1.0, CONTROLS)


def test_a_copied_model_runs_on_alone_and_shares_its_parts():
    analog = Analog(Parameters.nominal(), seed=5, vctrl=0.3)
    closed = dict(CONTROLS, preset=0, ftl_en=1, div_rst=0)
    analog.advance(2e-6, closed)
    snapshot = copy.deepcopy(analog)
    assert snapshot.tuning is analog.tuning and snapshot.parameters is analog.parameters
    analog.advance(4e-6, closed)
    assert snapshot.time == pytest.approx(2e-6)
    snapshot.advance(4e-6, closed)
    assert snapshot.phase == analog.phase and snapshot.vctrl == analog.vctrl and snapshot.offset == analog.offset


def test_loop_locks_at_n_from_preset():
    analog = Analog(Parameters.nominal(), seed=0, vctrl=0.0)
    analog.advance(50e-6, CONTROLS)
    assert analog.vctrl == pytest.approx(0.9, abs=2e-3)
    closed = dict(CONTROLS, preset=0, ftl_en=1, div_rst=0)
    analog.advance(80e-6, closed)
    assert analog.cycles_per_reference == 10
    assert abs(analog.offset) < 2e-12
    analog.advance(120e-6, dict(closed, inj_en=1))
    assert analog.cycles_per_reference == 10
    assert analog.frequency == pytest.approx(1.0e9, rel=1e-3)
