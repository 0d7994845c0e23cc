"""Tests of the wire load bench's figure reading and comparison (bench/wireload.py)."""
import os
import sys

import pytest

import wireload

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import wire_reference  # noqa: E402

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
    record = tmp_path / "wire_reference.csv"
    record.write_text(RECORD)
    monkeypatch.setattr(wireload, "REFERENCE_FILE", str(record))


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
    assert "spe3s_ps = " not in out and "spe3s_ps has no value at 0.15f" in out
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


# the 0.15 fF record -------------------------------------------------------------------------------

RECORD = """# written by tools/wire_reference.py
run,"CI rehearsal of 2026-12-21, 13:52 UTC (clean clone of 8d64500)"
corner,figure,value,row,where
tt,fmin_ghz,4.3434,fmin,tt temp=25
tt,spur250_dbc,-74.24,spur_250m,tt
tt,spe3s_ps,,static_phase,tt
ss,fmin_ghz,4.402,fmin,ss temp=125
ss,spur250_dbc,-79.3,spur_250m,ss
"""


def test_reference_known_answer():
    """Each corner reads its own values and the run's name; an empty value is None."""
    run, tt = wireload.read_reference(RECORD, "tt")
    assert run == "CI rehearsal of 2026-12-21, 13:52 UTC (clean clone of 8d64500)"
    assert tt == {"fmin_ghz": 4.3434, "spur250_dbc": -74.24, "spe3s_ps": None}
    assert wireload.read_reference(RECORD, "ss")[1] == {"fmin_ghz": 4.402, "spur250_dbc": -79.3}


@pytest.mark.parametrize("old, new", [
    ('run,"CI rehearsal', 'ran,"CI rehearsal'),          # no run line
    ("corner,figure,value,row,where", "corner,value,figure,row,where"),
    ("4.3434", "4.34 GHz"),
    ("-74.24", "nan"),
    ("tt,spur250_dbc,-74.24,spur_250m,tt", "tt,spur250_dbc,-74.24,spur_250m"),
    ("tt,spe3s_ps,,static_phase,tt", "tt,fmin_ghz,4.3,fmin,tt temp=25"),   # twice
    ("tt,spur250_dbc", "tt,spur 250"),
])
def test_reference_garbled_fails(old, new):
    assert old in RECORD
    with pytest.raises(ValueError):
        wireload.read_reference(RECORD.replace(old, new), "tt")


def test_reference_corner_missing_fails():
    with pytest.raises(ValueError, match="no figures at ff"):
        wireload.read_reference(RECORD, "ff")
    with pytest.raises(ValueError):
        wireload.read_reference("", "tt")


LIMITS = """
[[corner]]
name = "tt"
temp = 25
[[corner]]
name = "ss"
temp = 125
[[spec]]
name = "fmin"
figure = "vco.fmin_ghz"
at = {temp = [-40, 25, 125]}
[[spec]]
name = "static_phase"
figure = "offset.spe3s_ps"
[[spec]]
name = "wire_fmin"
figure = "wireload.fmin_ghz"
[[spec]]
name = "wire_static_phase"
figure = "wireload.spe3s_ps"
"""

VALUES = """row,where,value,unit,netlist
fmin,tt temp=-40,4.3768,GHz,schematic
fmin,tt temp=25,4.3434,GHz,schematic
fmin,ss temp=25,4.3878,GHz,schematic
fmin,ss temp=125,4.402,GHz,schematic
static_phase,ss,3.9,ps,schematic
"""


def test_generator_round_trip():
    """The generator takes each corner's own temperature, leaves a missing figure empty, and the
    bench reads back what it wrote."""
    text = wire_reference.record("the run", LIMITS, wire_reference.values(VALUES))
    assert wireload.read_reference(text, "tt") == ("the run", {"fmin_ghz": 4.3434,
                                                               "spe3s_ps": None})
    assert wireload.read_reference(text, "ss") == ("the run", {"fmin_ghz": 4.402,
                                                               "spe3s_ps": 3.9})


@pytest.mark.parametrize("text", [
    "",
    "where,row,value\n",
    "row,where,value,unit,netlist\nfmin,tt temp=25,fast,GHz,schematic\n",
    "row,where,value,unit,netlist\nfmin,tt temp=25\n",
    "row,where,value,unit,netlist\nfmin,tt,1,GHz,s\nfmin,tt,2,GHz,s\n",
])
def test_generator_garbled_values_fail(text):
    with pytest.raises(ValueError):
        wire_reference.values(text)


def test_generator_wire_row_without_base_fails():
    with pytest.raises(ValueError, match="wire_fmax"):
        wire_reference.pairs(LIMITS + '[[spec]]\nname = "wire_fmax"\nfigure = "wireload.x"\n')


def test_committed_record_reads():
    """The committed record holds every wire row's figure at each corner of the limits."""
    limits = open(wire_reference.LIMITS).read()
    figures = {figure for _, figure, _, _ in wire_reference.pairs(limits)}
    for corner, _ in wire_reference.corners(limits):
        run, found = wireload.reference(corner)
        assert run and set(found) == figures


def test_ci_prints_the_record(tmp_path, monkeypatch, capsys, signoff_env):
    """In CI a part runs at the doubled load alone, with its CI variables, and each figure is
    printed beside the record's value, its move and the run that value came from; a figure the
    record has no value for says so, and a failing part's error line is passed on."""
    record = tmp_path / "record.csv"
    record.write_text(RECORD)
    monkeypatch.setattr(wireload, "REFERENCE_FILE", str(record))
    loop = script(tmp_path, "loop.py", "print('spur250_dbc = -70.0')\n"
                                       "print('fmin_ghz = %s' % os.environ['LOCK'])\n")
    bad = script(tmp_path, "bad.py", "print('error: seed 10 has no lock point')\nsys.exit(1)\n")
    monkeypatch.setattr(wireload, "PARTS", {
        "loop": wireload.Part("loop", loop, [], ["fmin_ghz", "spur250_dbc"], {"LOCK": "4.5"}),
        "offset": wireload.Part("offset", bad, [], ["spe3s_ps"])})
    code = wireload.main(["--parts", "offset,loop"])
    out, err = capsys.readouterr()
    assert code == 1
    assert "spur250_dbc = -70\n" in out and "spur250_dbc_cw015 = -74.2400" in out
    assert "spur250_dbc_move = 4.2400" in out and "fmin_ghz_move = 0.1566" in out
    assert "note: spur250_dbc moves from -74.2400 at 0.15f (CI rehearsal of 2026-12-21" in out
    assert "to -70 at 0.3f (this run), -5.71 %" in out
    assert "spe3s_ps has no value at 0.15f: CI rehearsal" in out
    assert "note: offset at 0.3f: error: seed 10 has no lock point" in out
    assert "at 0.15f: exit" not in out and "offset at 0.3f: exit 1" in err


def test_measured_exit_keeps_the_other_rows(tmp_path, monkeypatch, capsys, signoff_env):
    """A part that exits with one of its measured codes (offset: a seed has no lock point) prints
    no figure and says why, but the bench exits 0 so that signoff judges the other parts' rows;
    any other exit still fails the bench."""
    record = tmp_path / "record.csv"
    record.write_text(RECORD)
    monkeypatch.setattr(wireload, "REFERENCE_FILE", str(record))
    good = script(tmp_path, "good.py", "print('fmin_ghz = 4.6')\n")
    lost = script(tmp_path, "lost.py", "print('error: N = 20, s10: no zero')\nsys.exit(3)\n")
    monkeypatch.setattr(wireload, "PARTS", {
        "vco": wireload.Part("vco", good, [], ["fmin_ghz"]),
        "offset": wireload.Part("offset", lost, [], ["spe3s_ps"], measured={3: "no lock point"})})
    code = wireload.main(["--parts", "vco,offset"])
    out, err = capsys.readouterr()
    assert code == 0 and err == ""
    assert "fmin_ghz = 4.6000" in out and "spe3s_ps = " not in out
    assert "note: offset has no figures: offset at 0.3f: exit 3, no lock point" in out
    monkeypatch.setattr(wireload, "PARTS", {
        "offset": wireload.Part("offset", lost, [], ["spe3s_ps"], measured={2: "other"})})
    assert wireload.main(["--parts", "offset"]) == 1


def test_offset_exit_codes_agree():
    """The wireload bench's measured code for the offset part is the offset bench's own."""
    offset = pytest.importorskip("offset")
    assert offset.NO_LOCK_POINT_EXIT in wireload.PARTS["offset"].measured
    assert offset.NO_LOCK_POINT_EXIT != 1
