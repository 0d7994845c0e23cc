"""Tests of the oscillator runs (bench/vcosweep.py), with a stand-in for the simulator."""
import numpy as np
import pytest

import vcosweep
from spicerun import SimFailed
from synth import clock_points, sample


def crossings_at(f, start, stop, t0=0.05e-9):
    return np.arange(start + t0, stop, 1 / f)


def test_usable_range():
    """The usable control range is 0.18 V from each rail."""
    assert vcosweep.usable(0.665) == pytest.approx((0.18, 0.485))


def test_window_frequency():
    """A 6.2 GHz ring reads 6.2 GHz over an even number of whole periods in the window."""
    c = crossings_at(6.2e9, 0, 3e-9)
    assert vcosweep.window_frequency(c, 1e-9, 2e-9) == pytest.approx(6.2e9, rel=1e-9)


def test_window_frequency_even_periods():
    """On a ring whose periods alternate 150 and 170 ps (div2's load on every other cycle) the
    mean comes from an even count of periods: 1 / 160 ps, not biased by an odd one out."""
    periods = np.tile([150e-12, 170e-12], 20)
    c = 0.1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    for start in (0.3e-9, 0.45e-9):
        f = vcosweep.window_frequency(c, start, start + 0.9e-9)
        assert f == pytest.approx(1 / 160e-12, rel=1e-9)


def test_window_frequency_too_short_fails():
    """A window holding fewer than the periods asked for raises SimFailed."""
    c = crossings_at(6e9, 0, 3e-9)
    with pytest.raises(SimFailed):
        vcosweep.window_frequency(c, 1e-9, 1.2e-9, min_periods=2)
    with pytest.raises(SimFailed):
        vcosweep.window_frequency(np.array([]), 1e-9, 2e-9)


def test_bit_pwl():
    """A source held at 0.2, 0.2, 0.5 V from 0, 1 and 2 ns moves once, at 2 ns, in 10 ps."""
    text = vcosweep.bit_pwl([0.2, 0.2, 0.5], [0.0, 1e-9, 2e-9])
    values = [float(x) for x in text[4:-1].split()]
    assert values == pytest.approx([0.0, 0.2, 2e-9, 0.2, 2e-9 + vcosweep.EDGE, 0.5])


def test_replace_source():
    """Only the named source's value changes."""
    text = "Vtune vctl 0 {vtune}\nVtuner x 0 1\nVb0 b0 0 {vdd*bb0}\n"
    out = vcosweep.replace_source(text, "Vtune", "PWL(0 0.2)")
    assert out.splitlines() == ["Vtune vctl 0 PWL(0 0.2)", "Vtuner x 0 1", "Vb0 b0 0 {vdd*bb0}"]


@pytest.mark.parametrize("text", ["Vb0 b0 0 1\n", "Vtune a 0 1\nVtune b 0 1\n"])
def test_replace_source_missing_or_twice_fails(text):
    """A source that is missing, or there twice, raises SimFailed."""
    with pytest.raises(SimFailed):
        vcosweep.replace_source(text, "Vtune", "1")


def test_step_band_range():
    """Band codes outside 0 to 15 raise."""
    for band in (-1, 16):
        with pytest.raises(ValueError):
            vcosweep.Step(band, 0.35, 1e-9, 0.9e-9)


class Corner:
    """A stand-in for benchlib.Context: its run returns a ring at FREQS[k] during step k, run at
    the temperature and supply the deck asked for, or at RAN."""

    def __init__(self, freqs, ran=None):
        self.vdd, self.temp, self.freqs, self.ran = 0.7, 25.0, freqs, ran
        self.asked = {}

    def deck(self, title, body, tstop=None, header_extra="", **kw):
        self.asked = {"tstop": tstop, "extra": header_extra, "body": body}
        self.steps = getattr(self, "steps", []) + [kw.get("tmax")]
        return body

    def run(self, name, deck, tstop):
        temp, vdd = self.temp, self.vdd
        for line in self.asked["extra"].splitlines():
            if line.startswith(".temp"):
                temp = float(line.split()[1])
            if line.startswith(".param vdd="):
                vdd = float(line.split("=")[1])
        if self.ran:
            temp, vdd = self.ran
        t = np.arange(0, tstop, 0.5e-12)
        span = tstop / len(self.freqs)
        rises = np.concatenate([crossings_at(f, k * span, (k + 1) * span - 1 / f)
                                for k, f in enumerate(self.freqs)])
        falls = rises + 0.25 / max(self.freqs)
        v = sample(t, clock_points(rises, falls, 10e-12, vdd))
        return {"time": t, "v(p0)": v, "v(vdd)": np.full_like(t, vdd),
                "v(tsense)": np.full_like(t, temp)}


def steps(n):
    return [vcosweep.Step(8 - k, 0.35, 1.0e-9, 0.9e-9) for k in range(n)]


def test_run_steps_each_step_its_frequency():
    """Two steps read each its own ring frequency, in order, at -40 C and 0.735 V as asked, with
    the band and control voltage put into the deck's sources."""
    ctx = Corner([6.4e9, 5.9e9])
    f = vcosweep.run_steps(ctx, steps(2), temp=-40, vdd=0.735, name="p")
    assert f == pytest.approx([6.4e9, 5.9e9], rel=1e-4)
    assert ".temp -40" in ctx.asked["extra"]
    assert ctx.asked["tstop"] == pytest.approx(3.8e-9)
    assert "Vtune vctl 0 PWL(" in ctx.asked["body"]


@pytest.mark.parametrize("ran", [(25.0, 0.735), (-40.0, 0.70)])
def test_run_steps_wrong_conditions_fail(ran):
    """A run whose temperature or supply is not the one asked for raises SimFailed."""
    with pytest.raises(SimFailed):
        vcosweep.run_steps(Corner([6.4e9], ran=ran), steps(1), temp=-40, vdd=0.735, name="p")


def test_run_steps_too_coarse_fails():
    """A ring too fast for 50 time steps a cycle at the largest step raises SimFailed."""
    with pytest.raises(SimFailed):
        vcosweep.run_steps(Corner([6.4e9]), steps(1), name="p", tmax=4e-12)


def test_frequencies_coarse_step_runs_again_at_the_default():
    """A point too fast for a coarse step runs again at the default step and gives its
    frequency."""
    ctx = Corner([6.4e9])
    assert vcosweep.frequencies(ctx, [(8, 0.35)], tmax=4e-12) == pytest.approx([6.4e9], rel=1e-4)
    assert ctx.steps == [4e-12, vcosweep.TMAX]


def test_frequencies_too_fast_at_the_default_fails():
    """A ring too fast for the default step itself raises SimFailed, with no second run."""
    ctx = Corner([13e9])
    with pytest.raises(SimFailed):
        vcosweep.frequencies(ctx, [(8, 0.35)])
    assert ctx.steps == [vcosweep.TMAX]


def test_point_names_distinct():
    """Points at opposite temperatures, other supplies and vctl get distinct names."""
    names = {vcosweep.point_name(8, 0.35, t, v) for t in (-40, 40, None) for v in (0.665, None)}
    names.add(vcosweep.point_name(8, 0.3501, None, None))
    assert len(names) == 7
