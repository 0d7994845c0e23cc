"""Tests of the model bench's own measurements (bench/model.py): filter, band search and lock
point."""
import numpy as np
import pytest

from conftest import load_bench
from spicerun import SimFailed

bench = load_bench("model")


def test_filter_design_of_the_block():
    """The loop filter's own design values are read from its .subckt line."""
    assert bench.filter_design() == pytest.approx({"rf": 8e3, "c1": 10e-12, "c2": 0.5e-12})


def test_filter_design_garbled_fails(tmp_path):
    """A filter file without the subcircuit, or without c2, raises SimFailed."""
    path = tmp_path / "lf.sp"
    path.write_text("* Loop filter\n.subckt other out\n.ends other\n")
    with pytest.raises(SimFailed):
        bench.filter_design(str(path))
    path.write_text("* Loop filter\n.subckt lf out vdd vss rf=8k c1=10p\n.ends lf\n")
    with pytest.raises(SimFailed):
        bench.filter_design(str(path))


def test_band_count():
    """At 6 GHz a 64-cycle window at /20 holds 76.8 fb periods: 76 counts at phase 0, 77 from
    phase 0.2 on."""
    assert bench.band_count(6e9, 0.0) == 76
    assert bench.band_count(6e9, 0.25) == 77


BANDS = 7.4e9 * 0.95 ** np.arange(16)       # band 15 the slowest


@pytest.mark.parametrize("n, band", [(24, 4), (28, 1)])
def test_band_search(n, band):
    """The band whose count is nearest 64 N / 20 is found at every seed: band 4 (6.03 GHz) for
    N = 24, band 1 (7.03 GHz) for N = 28."""
    for seed in range(20):
        assert bench.band_search(lambda b: BANDS[b], n, seed) == band


def test_lock_point():
    """On a line f = 5 GHz + 3 GHz/V vctl, 6.2 GHz is at 0.4 V, in either order of the points."""
    v = np.array([0.2, 0.35, 0.5])
    f = 5e9 + 3e9 * v
    assert bench.lock_point(v, f, 6.2e9) == pytest.approx(0.4, abs=1e-9)
    assert bench.lock_point(v[::-1], f[::-1], 6.2e9) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("freq, target", [([5.6e9, 5.5e9, 6.5e9], 6.2e9),
                                          ([5.6e9, 6.0e9, 6.5e9], 6.8e9),
                                          ([5.6e9, np.nan, 6.5e9], 6.2e9)])
def test_lock_point_garbled_fails(freq, target):
    """A band that does not rise with vctl, a target outside it, or a NaN raise."""
    with pytest.raises((SimFailed, ValueError)):
        bench.lock_point([0.2, 0.35, 0.5], freq, target)
