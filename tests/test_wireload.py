"""Tests of the wire load bench's figure reading and comparison (bench/wireload.py)."""
import os

import pytest

import wireload

VCO = ("fmin_ghz", "fmax_ghz", "overlap_pct")

# A vco part's output as the vco bench prints it, with lines that must be skipped
OUTPUT = """temp_c = 25
progress: mid-range run, 16 bands at 0.3500 V
progress: fmin_ghz = 1.0
band   f(0.1800 V)  f(0.3500 V)  f(0.5200 V)   down %    up %   step %  reaches 5-7
   0      7.9000     8.3000     8.6000     4.82    3.61    6.50  yes
fmin_ghz = 4.6021
fmax_ghz = 8.0117
fmin_ghz_cw015 = 4.5000
seeds = 1,2,3
overlap_pct = 312.50
note: no drift runs (--own-temperature)
bench_wall_s = 700
"""


# figure lines ------------------------------------------------------------------------------------

def test_read_known_answer():
    """The three figures read as printed; tables, progress, notes and other names are skipped."""
    got = wireload.read_figures(OUTPUT, VCO)
    assert got == {"fmin_ghz": 4.6021, "fmax_ghz": 8.0117, "overlap_pct": 312.5}
    assert list(got) == list(VCO)


def test_read_signs_and_exponents():
    """Negative values, integers and exponents read as numbers."""
    text = "locked = 1\nspur250_dbc = -79.80\nspur500_dbc = -6.67e1\n"
    got = wireload.read_figures(text, ("locked", "spur250_dbc", "spur500_dbc"))
    assert got == {"locked": 1.0, "spur250_dbc": -79.8, "spur500_dbc": -66.7}


def test_read_missing_fails():
    """A figure the part never printed fails, and names the figure."""
    text = OUTPUT.replace("overlap_pct = 312.50\n", "")
    with pytest.raises(ValueError, match="missing overlap_pct"):
        wireload.read_figures(text, VCO)


def test_read_empty_fails():
    with pytest.raises(ValueError, match="missing"):
        wireload.read_figures("", VCO)


@pytest.mark.parametrize("line", [
    "fmax_ghz = nan",
    "fmax_ghz = inf",
    "fmax_ghz = 8.0 GHz",
    "fmax_ghz = ",
    "fmax_ghz = 8.0.1",
    "fmax_ghz=eight",
    "fmax_ghz = 8,0",
])
def test_read_garbled_fails(line):
    """A wanted figure whose value is not a plain finite number fails."""
    text = OUTPUT.replace("fmax_ghz = 8.0117", line)
    with pytest.raises(ValueError, match="garbled"):
        wireload.read_figures(text, VCO)


def test_read_twice_fails():
    """A figure printed twice is ambiguous and fails, whether the values agree or not."""
    for again in ("fmax_ghz = 8.0117", "fmax_ghz = 7.9"):
        with pytest.raises(ValueError, match="twice"):
            wireload.read_figures(OUTPUT + again + "\n", VCO)


# comparison --------------------------------------------------------------------------------------

def test_comparison_known_answer():
    """Each figure's nominal value and its move, doubled less nominal, in the figure's unit."""
    doubled = {"fmax_ghz": 7.8, "spur250_dbc": -70.0}
    nominal = {"fmax_ghz": 8.0, "spur250_dbc": -75.0}
    got = dict(wireload.comparison(doubled, nominal))
    assert got["fmax_ghz_cw015"] == 8.0
    assert got["fmax_ghz_move"] == pytest.approx(-0.2)
    assert got["spur250_dbc_cw015"] == -75.0
    assert got["spur250_dbc_move"] == pytest.approx(5.0)


def test_comparison_sign_both_orders():
    """Swapping the loads swaps the move's sign: a swapped subtraction is caught."""
    a, b = {"overlap_pct": 300.0}, {"overlap_pct": 340.0}
    assert dict(wireload.comparison(a, b))["overlap_pct_move"] == pytest.approx(-40.0)
    assert dict(wireload.comparison(b, a))["overlap_pct_move"] == pytest.approx(40.0)


def test_comparison_unequal_figures_fail():
    with pytest.raises(ValueError):
        wireload.comparison({"fmin_ghz": 4.6}, {"fmax_ghz": 8.0})


def test_relative_move():
    """7.8 against 8.0 is -2.5 %; a nominal of zero has no relative move."""
    assert wireload.relative_move(7.8, 8.0) == pytest.approx(-2.5)
    assert wireload.relative_move(1.0, 0.0) is None


# parts and environment ---------------------------------------------------------------------------

def test_parts_in_order():
    assert wireload.choose_parts("loop, vco") == ["vco", "loop"]
    assert wireload.choose_parts("all") == list(wireload.ORDER)


@pytest.mark.parametrize("text", ["", "vco,spurs", "VCO"])
def test_parts_wrong_fail(text):
    with pytest.raises(ValueError):
        wireload.choose_parts(text)


def test_child_environment():
    """A part gets its own folder and the doubled load, absolute paths, and no whole loop run."""
    env = wireload.child_environment("/tmp/x", "0.3f", {
        "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "/abs/cells.spice", "SIGNOFF_DIR": "/tmp",
        "PUTBACKPLL_CW": "0.15f", "PUTBACKPLL_WHOLE": "1", "SIGNOFF_CORNER": "ss"})
    assert env["SIGNOFF_DIR"] == "/tmp/x" and env["PUTBACKPLL_CW"] == "0.3f"
    assert env["SIGNOFF_HEADER"] == os.path.abspath("h.spice")
    assert env["SIGNOFF_NETLIST"] == "/abs/cells.spice" and env["SIGNOFF_CORNER"] == "ss"
    assert "PUTBACKPLL_WHOLE" not in env


# a failing part ----------------------------------------------------------------------------------

def script(tmp_path, name, text):
    path = tmp_path / name
    path.write_text("import os, sys\n" + text)
    return str(path)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """The variables signoff sets, pointing into TMP_PATH."""
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7",
                       "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(wireload.spicerun, "spiceinit", lambda folder: None)


def test_failing_part_named(tmp_path, monkeypatch, capsys, signoff_env):
    """A part that exits 1 prints no figures and makes the bench exit 1, naming it on stderr;
    the other part's figures, read at the doubled load, are still printed."""
    good = script(tmp_path, "good.py", "print('cw = ' + os.environ['PUTBACKPLL_CW'][:-1])\n"
                                       "print('progress: half way', flush=True)\n"
                                       "print('fmin_ghz = 4.6')\n")
    bad = script(tmp_path, "bad.py", "print('spe3s_ps = 3.0')\nsys.exit(1)\n")
    monkeypatch.setattr(wireload, "PARTS", {
        "vco": wireload.Part("vco", good, [], ["fmin_ghz", "cw"]),
        "offset": wireload.Part("offset", bad, [], ["spe3s_ps"])})
    code = wireload.main(["--parts", "vco,offset"])
    out, err = capsys.readouterr()
    assert code == 1
    assert "fmin_ghz = 4.6000" in out and "cw = 0.3000" in out
    assert "progress: vco at 0.3f: half way" in out
    assert "spe3s_ps" not in out
    assert "offset at 0.3f: exit 1" in err and "vco" not in err
    assert "bench_wall_s = " in out


def test_missing_figure_part_fails(tmp_path, monkeypatch, capsys, signoff_env):
    """A part that exits 0 without a figure fails; with --compare the moves are printed."""
    ok = script(tmp_path, "ok.py", "print('fmax_ghz = %s' % ('7.8' if "
                                   "os.environ['PUTBACKPLL_CW'] == '0.3f' else '8.0'))\n")
    short = script(tmp_path, "short.py", "print('locked = 1')\n")
    monkeypatch.setattr(wireload, "PARTS", {
        "vco": wireload.Part("vco", ok, [], ["fmax_ghz"]),
        "loop": wireload.Part("loop", short, [], ["locked", "spur250_dbc"])})
    code = wireload.main(["--parts", "vco,loop", "--compare"])
    out, err = capsys.readouterr()
    assert code == 1
    assert "fmax_ghz = 7.8000" in out and "fmax_ghz_cw015 = 8" in out
    assert "fmax_ghz_move = -0.2000" in out
    assert "locked = " not in out
    assert "loop at 0.3f: missing spur250_dbc" in err
    assert "loop at 0.15f: missing spur250_dbc" in err


def test_failing_doubled_load_only(tmp_path, monkeypatch, capsys, signoff_env):
    """A part that fails at the doubled load only prints its nominal figures, no move, and the
    bench exits 1."""
    fragile = script(tmp_path, "fragile.py", "if os.environ['PUTBACKPLL_CW'] == '0.3f':\n"
                                             "    sys.exit(1)\n"
                                             "print('spe3s_ps = 3.5')\n")
    monkeypatch.setattr(wireload, "PARTS", {
        "offset": wireload.Part("offset", fragile, [], ["spe3s_ps"])})
    code = wireload.main(["--parts", "offset", "--compare"])
    out, err = capsys.readouterr()
    assert code == 1
    assert "spe3s_ps_cw015 = 3.5000" in out
    assert "spe3s_ps = " not in out and "spe3s_ps_move" not in out
    assert "offset at 0.3f: exit 1" in err and "0.15f" not in err
