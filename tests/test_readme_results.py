"""Tests of the README's results table (tools/readme_results.py)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import readme_results  # noqa: E402

RUN = "CI rehearsal of 2026-12-21, 21:25 UTC (make test)"
OLDER = "CI rehearsal of 2026-12-20, 18:31 UTC"

LIMITS = """kind = "models"

[[spec]]
name = "fmax"
min = 7
unit = "GHz"

[[spec]]
name = "static_phase"
max = 4
unit = "ps"

[[spec]]
name = "setup_slack"
min = 0
unit = "ns"
"""

OWN = """include = "signoff/putbackpll.limits.toml"

[[spec]]
name = "jitter_stretch"
max = 3
unit = "ps"
stretch = true
"""

PENDING = """putbackpll:spec:static_phase       unmet: 29.98 ps at ss (%s)
putbackpll:spec:setup_slack        not built: the flow comes later
ci-bench-budgets                   open: not a row of the specification
""" % OLDER

VALUES = """row,where,value,unit,netlist
fmax,tt temp=25,9.1694,GHz,schematic
fmax,ss temp=125,8.4105,GHz,schematic
static_phase,tt,24.77,ps,schematic
static_phase,ss,29.98,ps,schematic
jitter_stretch,ss,2.5712,ps,model
"""

README = """# putbackpll

Results:

%s
old table
%s

## Next section
""" % (readme_results.BEGIN, readme_results.END)

LOG = "progress: fit\nband = 8\nlocked = 1\nbench_wall_s = 1509\n"


def project(tmp_path):
    """A project folder with the limits, the pending list, a README and a run's figures."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "putbackpll.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "putbackpll.toml").write_text(OWN)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "README.md").write_text(README)
    spec = tmp_path / "build" / "signoff" / "putbackpll" / "spec"
    (spec / "loop" / "tt").mkdir(parents=True)
    (spec / "loop" / "tt" / "command.log").write_text(LOG)
    (spec / "values.csv").write_text(VALUES)
    return spec / "values.csv"


def generate(tmp_path, monkeypatch):
    values = project(tmp_path)
    monkeypatch.setattr(readme_results, "ROOT", str(tmp_path))
    readme_results.main(["--run", RUN, "--values", str(values)])
    return (tmp_path / "README.md").read_text()


def rows(text):
    """{row name: its cells} of the results table."""
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in ("row", "figure"):
            out[cells[0]] = cells
    return out


def test_the_run_is_named_once(tmp_path, monkeypatch):
    """The sentence above the table names the run, and no row or later sentence repeats it."""
    text = generate(tmp_path, monkeypatch)
    section = text.partition(readme_results.BEGIN)[2].partition(readme_results.END)[0]
    assert section.count(RUN) == 1
    first = [line for line in section.splitlines() if line][0]
    assert RUN in first
    assert "| row | limit | worst measured | at | status |" in section


def test_a_row_of_the_run_does_not_repeat_it(tmp_path, monkeypatch):
    table = rows(generate(tmp_path, monkeypatch))
    assert table["fmax"] == ["fmax", "at least 7 GHz", "8.4105 GHz", "ss temp=125",
                             "met at tt temp=25, ss temp=125"]
    assert table["jitter_stretch"][-1] == "stretch; met at ss"
    assert all(RUN not in " ".join(cells) for cells in table.values())


def test_a_pending_reason_keeps_its_own_run(tmp_path, monkeypatch):
    table = rows(generate(tmp_path, monkeypatch))
    assert table["static_phase"][2:] == ["29.98 ps", "ss",
                                         "pending: unmet: 29.98 ps at ss (%s)" % OLDER]
    assert table["setup_slack"][2:] == ["-", "-",
                                        "pending: not built: the flow comes later"]


def test_the_rest_of_the_readme_is_kept(tmp_path, monkeypatch):
    text = generate(tmp_path, monkeypatch)
    assert text.startswith("# putbackpll\n\nResults:\n\n" + readme_results.BEGIN)
    assert text.endswith(readme_results.END + "\n\n## Next section\n")
    assert "old table" not in text
    assert "| band found by the oscillator run |  | 8 |" in text
