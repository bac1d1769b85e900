import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402


def read_of(lines):
    """The skip, the rising edges counted, the cycles divided by, and the stop time of one measurement."""
    skips = {float(match[1]) for line in lines if (match := re.search(r"^meas tran .* td=(\S+)", line))}
    last = next(int(match[1]) for line in lines if (match := re.search(r"^meas tran last .* rise=(\d+)", line)))
    cycles = next(int(match[1]) for line in lines if (match := re.search(r"let f = (\d+)/\(last - first\)", line)))
    stop = next(float(line.split()[2]) for line in lines if line.startswith("tran "))
    return skips, last, cycles, stop


@pytest.mark.parametrize("target, slowest", [(1e9, 0.9), (0.8e9, 0.85), (1e9, 0.6)])
def test_ring_read_starts_after_the_ring_has_settled(target, slowest):
    skips, last, cycles, stop = read_of(ring.measurement(1.8, target, slowest, 0.9))
    assert skips == {ring.SKIP}
    assert ring.SKIP >= 10e-9
    assert cycles == last - 1 == ring.CYCLES
    assert stop >= ring.SKIP + (cycles + 1) / (slowest * target)

