import math

import pytest

from ammolite.loopgain import LoopError
from scripts import pump_loop


def summary(corner, slope_fc_per_ps, offset_fc=0.0, **extra):
    figures = {name: offset_fc + slope_fc_per_ps * offset for name, offset in zip(pump_loop.CURVE, pump_loop.OFFSETS_PS)}
    figures.update(lpf_r_kohm=20.0, lpf_c1_pf=100.0, lpf_c2_pf=5.0)
    figures.update(extra)
    return f"pfdcp {corner}: " + ", ".join(f"{name}={value:.6g}" for name, value in figures.items())


def test_reads_every_corner_and_skips_other_lines():
    text = "\n".join(["row x, met", summary("tt", 0.01), "noise", summary("ss", 0.02)])
    corners = pump_loop.read_figures(text)
    assert set(corners) == {"tt", "ss"}
    assert corners["ss"]["charge_p20ps_fc"] == pytest.approx(0.4)


def test_crossover_of_a_known_pump_and_filter():
    # 10 ua of charge gain into 20 kohm at 141 mhz/v and n = 10: fc near g r kvco / (2 pi n), about 0.45 mhz
    figures = pump_loop.read_figures(summary("tt", 0.01))["tt"]
    cases = pump_loop.corner_cases("tt", figures)
    case = next(c for c in cases if c["ratio"] == 10 and c["kvco"] == 180e6)
    estimate = 10e-6 * 20e3 * 180e6 / (2 * math.pi * 10) * 100 / 105
    assert case["crossover"] == pytest.approx(estimate, rel=0.15)
    assert case["gain"] == pytest.approx(10e-6)


def test_slope_is_taken_near_the_balance_not_at_zero_offset():
    # the curve crosses zero at +8 ps, so the segments from 0 to 20 ps count
    text = summary("tt", 0.01, offset_fc=-0.08)
    low, high = pump_loop.charge_slopes(pump_loop.read_figures(text)["tt"])
    assert low == pytest.approx(10e-6)
    assert high == pytest.approx(10e-6)


def test_worst_case_is_found_in_either_order():
    low = pump_loop.corner_cases("low", pump_loop.read_figures(summary("low", 0.005))["low"])
    high = pump_loop.corner_cases("high", pump_loop.read_figures(summary("high", 0.02))["high"])
    for cases in (low + high, high + low):
        widest, poorest = pump_loop.worst(cases)
        assert widest["corner"] == "high"
        assert widest["kvco"] == 180e6 and widest["ratio"] == 8
        assert widest["bandwidth"] > max(case["bandwidth"] for case in low)


def test_falling_charge_fails():
    with pytest.raises(LoopError):
        pump_loop.charge_slopes(pump_loop.read_figures(summary("tt", -0.01, offset_fc=0.0))["tt"])


def test_missing_figure_fails():
    text = summary("tt", 0.01).replace("lpf_c2_pf=5, ", "").replace(", lpf_c2_pf=5", "")
    with pytest.raises(LoopError):
        pump_loop.corner_cases("tt", pump_loop.read_figures(text)["tt"])


def test_garbled_value_and_empty_input_fail():
    with pytest.raises(LoopError):
        pump_loop.read_figures("pfdcp tt: charge_0ps_fc=abc")
    with pytest.raises(LoopError):
        pump_loop.read_figures("nothing here")
