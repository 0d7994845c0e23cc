"""Tests of the noise decks' timing (bench/noise.py)."""
import numpy as np
import pytest

from conftest import load_bench

bench = load_bench("noise")


@pytest.mark.parametrize("f_ring", [5e9, 6e9, 7e9])
def test_kicks_walk_once_through_the_cycle(f_ring):
    """The kicks fall at phases k / KICKS of the ring's cycle, each once, after the settling
    time and KICK_SPACING cycles apart."""
    kicks = bench.kick_times(f_ring)
    assert len(kicks) == bench.KICKS and kicks[0] > bench.SETTLE
    slots = ((kicks - bench.SETTLE) * f_ring % 1.0) * bench.KICKS
    assert abs(slots - np.round(slots)).max() < 1e-6
    assert sorted(np.round(slots).astype(int) % bench.KICKS) == list(range(bench.KICKS))
    assert np.diff(kicks) * f_ring == pytest.approx(bench.KICK_SPACING + 1 / bench.KICKS)
