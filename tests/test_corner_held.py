import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import corner  # noqa: E402

TREF = 10e-9


def ring_edges(per_cycle, cycles, amplitude):
    """Edges of a ring running per_cycle periods a reference cycle, its phase swung by amplitude radians at fref."""
    period = TREF / per_cycle
    times = np.arange(0.3e-9, (cycles + 1) * TREF, period)
    return times + amplitude / (2 * math.pi) * period * np.sin(2 * math.pi * times / TREF)


def test_held_spur_of_a_locked_ring_reads_every_cycle():
    edges = TREF * np.arange(21)
    spur, cycles = corner.held_spur(ring_edges(10, 22, 0.02), edges)
    assert cycles == 20
    assert spur == pytest.approx(20 * math.log10(0.01), abs=0.1)


def test_held_spur_of_a_slipping_ring_reads_a_whole_span():
    edges = TREF * np.arange(21)
    out = ring_edges(10.475, 22, 0.02)
    spur, cycles = corner.held_spur(out, edges)
    assert corner.SPUR_CYCLES <= cycles < 20
    assert spur == pytest.approx(20 * math.log10(0.01), abs=1.0)


def test_held_spur_without_a_tone_reads_nothing():
    edges = TREF * np.arange(21)
    assert corner.held_spur(ring_edges(10.475, 22, 0.0), edges) == (None, 0)
