"""Tests of bench/spicerun.py: crossings, the PWL clock, the raw file reader and run()."""
import json
import os
import signal
import stat
import sys

import numpy as np
import pytest

import spicerun
from spicerun import SimFailed
from synth import write_raw

F = 6e9
VDD = 0.7


def sine(level_offset=0.0, points_a_cycle=50, cycles=10, phase=0.3):
    t = np.arange(cycles * points_a_cycle + 1) / (points_a_cycle * F)
    v = VDD / 2 + 0.3 * np.sin(2 * np.pi * F * t + phase) - level_offset
    return t, v


# crossings ---------------------------------------------------------------------------------------

def test_crossings_rising_on_sine():
    """Rising crossings of vdd/2 sit where the sine's phase is 0 mod 2 pi, within 0.01 ps."""
    t, v = sine()
    c = spicerun.crossings(t, v, VDD / 2, rising=True)
    expect = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / F
    assert len(c) == 10
    assert np.max(abs(c - expect)) < 1e-14


def test_crossings_falling_on_sine():
    """Falling crossings sit half a period after the rising ones, not on them."""
    t, v = sine()
    c = spicerun.crossings(t, v, VDD / 2, rising=False)
    expect = (np.arange(0, 10) + 0.5 - 0.3 / (2 * np.pi)) / F
    assert len(c) == 10
    assert np.max(abs(c - expect)) < 1e-14


def test_crossings_off_centre_level():
    """At a level 0.15 V above the centre, the rising crossing comes 1/12 of a period after the
    centre crossing and the falling one 1/12 before the next centre crossing."""
    t, v = sine(points_a_cycle=400)
    level = VDD / 2 + 0.15
    up = spicerun.crossings(t, v, level, rising=True)
    down = spicerun.crossings(t, v, level, rising=False)
    t_centre = (np.arange(0, 9) - 0.3 / (2 * np.pi)) / F
    assert np.max(abs(up[:9] - (t_centre + 1 / (12 * F)))) < 0.05e-12
    assert np.max(abs(down[:9] - (t_centre + 5 / (12 * F)))) < 0.05e-12


def test_crossings_uneven_steps():
    """A ramp sampled at uneven steps is crossed at the interpolated instant, not at a sample."""
    t = np.array([0.0, 1e-12, 4e-12, 4.5e-12, 10e-12])
    v = np.array([0.0, 0.1, 0.4, 0.45, 1.0])       # v = t / 10 ps: crosses 0.35 V at 3.5 ps
    assert spicerun.crossings(t, v, 0.35)[0] == pytest.approx(3.5e-12, abs=1e-18)
    assert len(spicerun.crossings(t, v, 0.35, rising=False)) == 0


def test_crossings_flat_signal_has_none():
    """A signal that never reaches the level gives no crossing at all."""
    t = np.linspace(0, 1e-9, 100)
    assert len(spicerun.crossings(t, np.full(100, 0.1), VDD / 2)) == 0


# pwl_clock ---------------------------------------------------------------------------------------

def pwl_points(text):
    assert text.startswith("PWL(") and text.endswith(")")
    values = np.array([float(x) for x in text[4:-1].split()])
    return values[0::2], values[1::2]


def mid_crossings(text, vhigh, rising=True):
    t, v = pwl_points(text)
    return spicerun.crossings(t, v, vhigh / 2, rising)


def test_pwl_clock_edges():
    """Rising edges reach mid-level at t_first + k period + edge/2, falling edges half a period
    later, with the time points strictly increasing."""
    period, edge = 4e-9, 50e-12
    text = spicerun.pwl_clock(period, 0.5e-9, 20e-9, VDD, edge)
    t, v = pwl_points(text)
    assert np.all(np.diff(t) > 0)
    assert v.max() == pytest.approx(VDD) and v.min() == 0.0
    up = mid_crossings(text, VDD)
    down = mid_crossings(text, VDD, rising=False)
    k = np.arange(len(up))
    assert len(up) == 5
    assert np.max(abs(up - (0.5e-9 + k * period + edge / 2))) < 1e-15
    assert np.max(abs(down - (0.5e-9 + k * period + period / 2 + edge / 2))) < 1e-15


@pytest.mark.parametrize("shift", [10e-12, -10e-12])
def test_pwl_clock_shift(shift):
    """Edges from shift_at on move by the shift, with its sign; earlier edges stay."""
    period, edge = 4e-9, 50e-12
    text = spicerun.pwl_clock(period, 0.5e-9, 40e-9, VDD, edge, shift_at=16e-9, shift=shift)
    up = mid_crossings(text, VDD)
    plain = 0.5e-9 + np.arange(len(up)) * period + edge / 2
    moved = plain >= 16e-9
    assert moved.sum() == 6 and (~moved).sum() == 4
    assert np.max(abs(up - plain - np.where(moved, shift, 0.0))) < 1e-15


def test_pwl_clock_zero_period_fails():
    """A zero period is refused instead of looping for ever."""
    def stop(*_):
        raise TimeoutError("pwl_clock did not return within 1 s")
    old = signal.signal(signal.SIGALRM, stop)
    signal.alarm(1)
    try:
        with pytest.raises((ValueError, SimFailed)):
            spicerun.pwl_clock(0.0, 0.5e-9, 20e-9, VDD, 50e-12)
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, old)


def test_pwl_clock_edge_longer_than_half_period_fails():
    """An edge longer than half the period cannot make a 50 % clock and is refused."""
    with pytest.raises((ValueError, SimFailed)):
        spicerun.pwl_clock(4e-9, 0.5e-9, 20e-9, VDD, 3e-9)


# read_raw ----------------------------------------------------------------------------------------

def columns(n=7):
    t = np.linspace(0, 6e-12, n)
    return {"time": t, "v(P0)": 0.1 * np.arange(n), "i(vdd)": -1e-3 * (1 + np.arange(n))}


def test_read_raw_round_trip(tmp_path):
    """Every vector comes back in order with its values, under its lower-case name."""
    path = tmp_path / "run.raw"
    cols = columns()
    write_raw(path, cols)
    data = spicerun.read_raw(str(path))
    assert sorted(data) == ["i(vdd)", "time", "v(p0)"]
    for name, values in cols.items():
        assert np.array_equal(data[name.lower()], values)


def test_read_raw_missing_file(tmp_path):
    """A raw file that does not exist fails."""
    with pytest.raises((SimFailed, OSError)):
        spicerun.read_raw(str(tmp_path / "none.raw"))


def test_read_raw_ascii_fails(tmp_path):
    """An ASCII raw file (no Binary: section) raises SimFailed."""
    path = tmp_path / "run.raw"
    write_raw(path, columns(), binary=False)
    with pytest.raises(SimFailed):
        spicerun.read_raw(str(path))


@pytest.mark.parametrize("cut", [8, 100])
def test_read_raw_truncated_fails(tmp_path, cut):
    """Data cut short of the header's point count raises SimFailed."""
    path = tmp_path / "run.raw"
    write_raw(path, columns(), cut=cut)
    with pytest.raises(SimFailed):
        spicerun.read_raw(str(path))


def test_read_raw_short_variable_list_fails(tmp_path):
    """A header that names fewer vectors than it counts raises SimFailed."""
    path = tmp_path / "run.raw"
    write_raw(path, columns())
    blob = path.read_bytes().replace(b"\t2\ti(vdd)\tcurrent\n", b"")
    path.write_bytes(blob)
    with pytest.raises(SimFailed):
        spicerun.read_raw(str(path))


def test_read_raw_garbled_count_fails(tmp_path):
    """A point count that is not a number raises SimFailed."""
    path = tmp_path / "run.raw"
    write_raw(path, columns(), npts="7x")
    with pytest.raises(SimFailed):
        spicerun.read_raw(str(path))


def test_read_raw_complex_data_fails(tmp_path):
    """A raw file of complex data (an AC or noise plot) is refused, not read as real values."""
    path = tmp_path / "run.raw"
    cols = columns()
    write_raw(path, {k: np.repeat(v, 2) for k, v in cols.items()}, npts=len(cols["time"]),
              flags="complex")
    with pytest.raises(SimFailed):
        spicerun.read_raw(str(path))


# run(), with a stand-in for ngspice on PATH ------------------------------------------------------

FAKE = """#!%s
import json, os, shutil, sys
deck = sys.argv[-1]
text = open(deck).read()
options = [line for line in text.splitlines() if line.startswith(".options")][0]
with open("calls.txt", "a") as f:
    f.write(options + "\\n")
plan = json.load(open("plan.json"))
case = plan[0] if "rshunt=1e9" in options else plan[1]
print(case.get("log", "Circuit: test deck\\nDoing analysis at TEMP = 25.000000"))
if case.get("raw"):
    shutil.copy(case["raw"], deck[:-3] + ".raw")
sys.exit(case.get("rc", 0))
"""

DECK = "* test deck\n.options {OPTIONS}\n.tran 1p 6p\n.end\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that follows plan.json in the run folder, one case an option
    set, and records the options of each call."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE % sys.executable)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(bin_dir) + os.pathsep + os.environ["PATH"])
    folder = tmp_path / "run"
    folder.mkdir()
    write_raw(folder / "full.raw", columns())
    short = columns()
    write_raw(folder / "short.raw", {k: v[:4] for k, v in short.items()})

    def plan(first, second=None):
        (folder / "plan.json").write_text(json.dumps([first, second or first]))
        return folder
    return plan


def calls(folder):
    return (folder / "calls.txt").read_text().splitlines()


def test_run_returns_data(fake_ngspice):
    """A clean run returns the raw file's vectors, with the first option set in the deck."""
    folder = fake_ngspice({"raw": "full.raw"})
    data = spicerun.run(str(folder), "deck", DECK, 6e-12)
    assert np.array_equal(data["v(p0)"], columns()["v(P0)"])
    assert calls(folder) == [".options " + spicerun.OPTION_SETS[0]]


def test_run_nonzero_exit_fails_after_retry(fake_ngspice):
    """A non-zero exit raises SimFailed once both option sets have been tried."""
    folder = fake_ngspice({"raw": "full.raw", "rc": 1})
    with pytest.raises(SimFailed, match="exit 1"):
        spicerun.run(str(folder), "deck", DECK, 6e-12)
    assert calls(folder) == [".options " + s for s in spicerun.OPTION_SETS]


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-10",
                                  "Error: unknown subckt: xpll", "simulation aborted"])
def test_run_error_in_log_fails_with_exit_zero(fake_ngspice, line):
    """An abort written to the log fails the run even when ngspice exits 0."""
    folder = fake_ngspice({"raw": "full.raw", "log": "Circuit: test\n" + line})
    with pytest.raises(SimFailed):
        spicerun.run(str(folder), "deck", DECK, 6e-12)


def test_run_no_data_fails(fake_ngspice):
    """A run that writes no raw file fails."""
    folder = fake_ngspice({})
    with pytest.raises(SimFailed, match="no data"):
        spicerun.run(str(folder), "deck", DECK, 6e-12)


def test_run_short_data_fails(fake_ngspice):
    """Data that stop before tstop fail the run."""
    folder = fake_ngspice({"raw": "short.raw"})
    with pytest.raises(SimFailed, match="stopped at"):
        spicerun.run(str(folder), "deck", DECK, 6e-12)


def test_run_retry_serves(fake_ngspice, capsys):
    """When the first option set fails and the second serves, the data come back and the
    retry is printed."""
    folder = fake_ngspice({"rc": 1}, {"raw": "full.raw"})
    data = spicerun.run(str(folder), "deck", DECK, 6e-12)
    assert len(data["time"]) == 7
    assert "retried" in capsys.readouterr().out


def test_run_stale_raw_fails(fake_ngspice):
    """A run that writes no raw file fails even when an earlier run left one in the folder."""
    folder = fake_ngspice({"raw": "full.raw"})
    spicerun.run(str(folder), "deck", DECK, 6e-12)
    fake_ngspice({})
    with pytest.raises(SimFailed):
        spicerun.run(str(folder), "deck", DECK, 6e-12)


def test_run_takes_first_set_first(fake_ngspice):
    """A run given an option set tries it before the others and records the one that served."""
    folder = fake_ngspice({"rc": 1}, {"raw": "full.raw"})
    spicerun.run(str(folder), "deck", DECK, 6e-12, first=spicerun.OPTION_SETS[1])
    assert calls(folder) == [".options " + spicerun.OPTION_SETS[1]]
    assert spicerun.used_options(str(folder), "deck") == spicerun.OPTION_SETS[1]


def test_run_first_set_then_the_rest_in_order(fake_ngspice):
    """When the given set fails, the others follow in their own order, none twice."""
    folder = fake_ngspice({"rc": 1})
    with pytest.raises(SimFailed):
        spicerun.run(str(folder), "deck", DECK, 6e-12, first=spicerun.OPTION_SETS[1])
    rest = [s for s in spicerun.OPTION_SETS if s != spicerun.OPTION_SETS[1]]
    assert calls(folder) == [".options " + s for s in [spicerun.OPTION_SETS[1]] + rest]


def test_run_noise_deck_takes_no_klu(fake_ngspice):
    """A .noise deck never runs on a KLU set."""
    folder = fake_ngspice({"rc": 1})
    deck = DECK.replace(".tran 1p 6p", ".noise v(a) vin dec 10 1k 1g")
    with pytest.raises(SimFailed):
        spicerun.run(str(folder), "deck", deck, 6e-12)
    assert calls(folder) and not any("klu" in c for c in calls(folder))


def test_used_options_of_no_run_fails(tmp_path):
    """Asking for the option set of a run that never finished fails."""
    with pytest.raises(SimFailed, match="no finished run"):
        spicerun.used_options(str(tmp_path), "never")
