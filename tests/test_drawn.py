import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drawn  # noqa: E402


def test_span_margin_known_answer():
    margin, high, low = drawn.span_margin(1.1e9, 0.72e9)
    assert high == pytest.approx(10.0)
    assert low == pytest.approx(10.0)
    assert margin == pytest.approx(10.0)


def test_span_margin_takes_the_worse_end_either_way():
    assert drawn.span_margin(1.2e9, 0.78e9)[0] == pytest.approx(2.5)
    assert drawn.span_margin(1.02e9, 0.6e9)[0] == pytest.approx(2.0)


def test_span_margin_negative_when_a_target_is_missed():
    assert drawn.span_margin(0.9e9, 0.6e9)[0] == pytest.approx(-10.0)
    assert drawn.span_margin(1.2e9, 0.88e9)[0] == pytest.approx(-10.0)


def test_span_margin_refuses_a_stopped_ring():
    with pytest.raises(drawn.BenchError):
        drawn.span_margin(0.0, 0.6e9)
    with pytest.raises(drawn.BenchError):
        drawn.span_margin(1.1e9, -1.0)


def test_frequencies_reads_each_point():
    text = "noise\ndrawn_point fast 0 1.3 1.23400E+09\ndrawn_point slow 63 0.5 6.5e+08\n"
    assert drawn.frequencies(text, ["fast", "slow"]) == {"fast": pytest.approx(1.234e9), "slow": pytest.approx(6.5e8)}


def test_frequencies_fails_on_a_missing_point():
    with pytest.raises(drawn.BenchError):
        drawn.frequencies("drawn_point fast 0 1.3 1.2e9\n", ["fast", "slow"])


def test_frequencies_fails_on_garbled_or_stopped_points():
    with pytest.raises(drawn.BenchError):
        drawn.frequencies("drawn_point fast 0 1.3 1.2e9x\ndrawn_point slow 63 0.5 6e8\n", ["fast", "slow"])
    with pytest.raises(drawn.BenchError):
        drawn.frequencies("drawn_point fast 0 1.3 -2\ndrawn_point slow 63 0.5 6e8\n", ["fast", "slow"])


def test_frequencies_marks_a_ring_slower_than_its_window():
    found = drawn.frequencies("drawn_point fast 0 1.3 -1\ndrawn_point slow 63 0.5 6e8\n", ["fast", "slow"])
    assert found["fast"] is None
    assert found["slow"] == pytest.approx(6e8)
