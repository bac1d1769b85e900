import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402


def test_a_slow_band_reads_zero_and_a_stopped_band_fails():
    slow = "ring_point f1000 63 0.5 -1 -1.2e-3\n"
    assert ring.points(slow)[("f1000", 63, 0.5)][0] == 0.0
    stopped = f"ring_point f1000 63 0.5 {ring.STOPPED} 0\n"
    with pytest.raises(ring.BenchError, match="stopped in band 63"):
        ring.points(stopped)


def test_a_stopped_band_in_the_search_fails():
    text = "ring_search f1000 31 1.02e9 -1.3e-3\nring_search f1000 63 -2 0\n"
    with pytest.raises(ring.BenchError, match="stopped"):
        ring.searched(text)
    assert ring.searched("ring_search f1000 63 -1 0\n")[("f1000", 63)][0] == -1
