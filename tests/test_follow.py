"""Tests of tools/follow.py."""
import io
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import follow  # noqa: E402


def test_prints_progress_lines_only(tmp_path):
    log = tmp_path / "command.log"
    script = ("import time\n"
              "f = open(%r, 'w')\n"
              "for k in range(3):\n"
              "    f.write('progress: stage %%d\\nfigure = %%d\\n' %% (k, k)); f.flush()\n"
              "    time.sleep(0.2)\n"
              "f.write('progress: last'); f.close()\n" % str(log))
    process = subprocess.Popen([sys.executable, "-c", script])
    out = io.StringIO()
    count = follow.follow(process.pid, str(log), out=out, poll=0.05)
    process.wait()
    lines = out.getvalue().splitlines()
    assert [x.split("  ", 1)[1] for x in lines] == ["stage 0", "stage 1", "stage 2"]
    assert count == 3


def test_missing_log_prints_nothing(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    out = io.StringIO()
    assert follow.follow(process.pid, str(tmp_path / "none.log"), out=out, poll=0.01) == 0
    assert out.getvalue() == ""
