import importlib.util
from pathlib import Path

import pytest

from ammolite.model import BANDS, TUNING_VCTRL, Parameters, inverse_capacitance_table

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def table(fastest):
    """1/C bands from fastest down to fastest / 2.6, nearly flat over vctrl and exact at vpreset."""
    nominal = Parameters.nominal()
    rows = inverse_capacitance_table(fastest, fastest / 2.6, fine_range=1e-6, vpreset=nominal.vpreset)
    return nominal.replace(tuning_vctrl=list(TUNING_VCTRL), tuning_hz=rows)


def test_band_errors_read_a_known_table():
    parameters = table(1.1e9)
    # code c runs at 1.1 GHz / (1 + 1.6 c / 63)
    chosen, nearest = bench.band_errors(parameters, 5, 10)
    assert chosen == pytest.approx(100 * (1.1 / (1 + 1.6 * 5 / 63) - 1), abs=1e-6)
    assert chosen == pytest.approx(-2.40, abs=0.01)
    assert nearest == pytest.approx(100 * (1.1 / (1 + 1.6 * 4 / 63) - 1), abs=1e-6)
    assert nearest == pytest.approx(-0.14, abs=0.01)


def test_band_errors_keep_the_sign_of_a_fast_band():
    chosen, nearest = bench.band_errors(table(1.1e9), 3, 10)
    assert chosen == pytest.approx(2.21, abs=0.01)
    assert nearest == pytest.approx(-0.14, abs=0.01)


def test_band_errors_follow_the_ratio():
    chosen, _ = bench.band_errors(table(1.1e9), 0, 8)
    assert chosen == pytest.approx(37.5, abs=1e-6)


def test_band_errors_refuse_a_code_outside_the_table():
    with pytest.raises(bench.BenchError):
        bench.band_errors(table(1.1e9), BANDS, 10)
    with pytest.raises(bench.BenchError):
        bench.band_errors(table(1.1e9), None, 10)


def test_worst_band_errors_in_either_order():
    nearest_chosen = (-0.14, -0.14)
    far_chosen = (0.60, -0.40)
    slow_chosen = (-0.90, 0.30)
    for errors in ([nearest_chosen, far_chosen, slow_chosen], [slow_chosen, far_chosen, nearest_chosen]):
        worst, excess = bench.worst_band_errors(errors)
        assert worst == pytest.approx(0.90)
        assert excess == pytest.approx(0.60)


def test_worst_excess_is_zero_when_the_nearest_band_is_always_chosen():
    assert bench.worst_band_errors([(0.2, 0.2), (-0.5, -0.5)]) == pytest.approx((0.5, 0.0))


def test_worst_band_errors_need_a_search():
    with pytest.raises(bench.BenchError):
        bench.worst_band_errors([])


def test_worst_band_errors_refuse_a_chosen_band_nearer_than_the_nearest():
    with pytest.raises(bench.BenchError):
        bench.worst_band_errors([(0.1, 0.4)])
