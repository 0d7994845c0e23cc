#!/usr/bin/env python3
"""putbackpll wire load bench."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import benchlib  # noqa: E402
import spicerun  # noqa: E402

DOUBLED = "0.3f"            # every wire load doubled
NOMINAL = benchlib.CW       # the wire load of every other bench
NOMINAL_TAG = "cw015"
ORDER = ("vco", "offset", "model", "loop")
DEFAULT_PARTS = ("vco",)
# Drop what would change a part's own runs: the loop's whole run, the model's noise switch
DROPPED = ("PUTBACKPLL_WHOLE", "PUTBACKPLL_NOISE", "PUTBACKPLL_WIRE_PARTS",
           "PUTBACKPLL_WIRE_COMPARE")


class Part:
    """A bench rerun by this one: its script under bench/, its options, the figures it gives."""

    def __init__(self, name, script, options, figures):
        self.name = name
        self.script = script
        self.options = tuple(options)
        self.figures = tuple(figures)


PARTS = {
    "vco": Part("vco", "vco.py", ["--own-temperature"], ["fmin_ghz", "fmax_ghz", "overlap_pct"]),
    "offset": Part("offset", "offset.py", [], ["spe3s_ps"]),
    "model": Part("model", "model.py", [],
                  ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps"]),
    "loop": Part("loop", "pll.py", [], ["locked", "spur250_dbc", "spur500_dbc"]),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# --- figures -------------------------------------------------------------------------------------

def read_figures(text, names):
    """The figures NAMES from a bench's output, each printed once as `name = number`. Other lines
    are skipped. Raises ValueError on a missing figure, one printed twice, or one whose value is
    not a plain finite number."""
    found = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, value = m.group(1), m.group(2).strip()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ValueError("garbled figure line %r" % line.strip())
        if name in found:
            raise ValueError("%s printed twice" % name)
        found[name] = float(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError("missing %s" % ", ".join(missing))
    return {n: found[n] for n in names}


def comparison(doubled, nominal):
    """(name, value) lines for each figure: its value at the nominal load as NAME_cw015, and its
    move from there as NAME_move (doubled less nominal)."""
    if set(doubled) != set(nominal):
        raise ValueError("figures differ: %s against %s" % (sorted(doubled), sorted(nominal)))
    lines = []
    for name, value in doubled.items():
        lines.append(("%s_%s" % (name, NOMINAL_TAG), nominal[name]))
        lines.append(("%s_move" % name, value - nominal[name]))
    return lines


def relative_move(doubled, nominal):
    """The move in % of the nominal value, or None where the nominal is zero."""
    return None if nominal == 0 else 100 * (doubled / nominal - 1)


def number(value):
    """A figure's value as printed: integers plain, others to four decimals."""
    return "%d" % value if value == int(value) and abs(value) < 1e9 else "%.4f" % value


# --- runs ----------------------------------------------------------------------------------------

def child_environment(folder, cw, environ=None):
    """The environment of a part's run: signoff's variables with SIGNOFF_DIR set to FOLDER, the
    header and netlist as absolute paths, and PUTBACKPLL_CW = CW."""
    env = dict(os.environ if environ is None else environ)
    for key in DROPPED:
        env.pop(key, None)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env[key] = os.path.abspath(env[key])
    env["SIGNOFF_DIR"] = folder
    env["PUTBACKPLL_CW"] = cw
    return env


def children_cpu():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def run_part(part, cw, top):
    """Run PART at wire load CW in its own folder under TOP. Returns (figures or None, the reason
    it failed or None, wall s, CPU s). Its output goes to bench.log there; its progress lines
    are passed on as they come."""
    tag = "cw%03d" % round(benchlib.spice_number(cw) * 1e17)
    label = "%s at %s" % (part.name, cw)
    folder = os.path.join(top, "%s_%s" % (part.name, tag))
    os.makedirs(folder, exist_ok=True)
    log_path = os.path.join(folder, "bench.log")
    command = [sys.executable, os.path.join(HERE, part.script)] + list(part.options)
    benchlib.progress("%s: %s in %s" % (label, " ".join(command[1:]), folder))
    started, cpu = time.time(), children_cpu()
    lines = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=benchlib.ROOT, env=child_environment(folder, cw),
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            log.flush()
            lines.append(line)
            if line.startswith("progress: "):
                benchlib.progress("%s: %s" % (label, line[len("progress: "):].rstrip()))
        code = process.wait()
    wall, cpu = time.time() - started, children_cpu() - cpu
    benchlib.progress("%s: exit %d, wall %.0f s, CPU %.0f s" % (label, code, wall, cpu))
    if code != 0:
        return None, "%s: exit %d (see %s)" % (label, code, log_path), wall, cpu
    try:
        return read_figures("".join(lines), part.figures), None, wall, cpu
    except ValueError as e:
        return None, "%s: %s (see %s)" % (label, e, log_path), wall, cpu


# --- bench ---------------------------------------------------------------------------------------

def choose_parts(text):
    """The parts named in TEXT (comma-separated, or all), in the bench's order."""
    names = [w.strip() for w in text.split(",") if w.strip()]
    if names == ["all"]:
        return list(ORDER)
    wrong = [n for n in names if n not in PARTS]
    if not names or wrong:
        raise ValueError("parts are %s or all, not %r" % (",".join(ORDER), text))
    return [n for n in ORDER if n in names]


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="putbackpll wire load bench")
    parser.add_argument("--parts", default=os.environ.get("PUTBACKPLL_WIRE_PARTS",
                                                          ",".join(DEFAULT_PARTS)),
                        help="parts to run, of %s or all (default vco)" % ",".join(ORDER))
    parser.add_argument("--compare", action="store_true",
                        default=os.environ.get("PUTBACKPLL_WIRE_COMPARE", "") == "1",
                        help="run each part at %s as well and print each figure's move" % NOMINAL)
    args = parser.parse_args(argv)
    try:
        args.parts = choose_parts(args.parts)
    except ValueError as e:
        parser.error(str(e))
    return args


def main(argv=None):
    args = arguments(argv)
    started = time.time()
    try:
        ctx = benchlib.Context(cw=DOUBLED)
    except spicerun.SimFailed as e:
        print("wireload bench failed: %s" % e, file=sys.stderr)
        return 1
    benchlib.progress("wire load bench at %s, %g V, %g C: parts %s at %s%s"
                      % (ctx.corner, ctx.vdd, ctx.temp, ",".join(args.parts), DOUBLED,
                         " and %s" % NOMINAL if args.compare else ""))
    print("cw_doubled_ff = %g" % (benchlib.spice_number(DOUBLED) * 1e15))
    failures = []
    for name in args.parts:
        part = PARTS[name]
        loads = [DOUBLED, NOMINAL] if args.compare else [DOUBLED]
        results = {}
        for cw in loads:
            figures, failure, wall, cpu = run_part(part, cw, ctx.dir)
            prefix = name if cw == DOUBLED else "%s_%s" % (name, NOMINAL_TAG)
            print("%s_wall_s = %.0f" % (prefix, wall))
            print("%s_cpu_s = %.0f" % (prefix, cpu), flush=True)
            if failure:
                failures.append(failure)
            else:
                results[cw] = figures
        # Print the doubled load's figures, then the nominal's and the moves
        if DOUBLED in results:
            for figure, value in results[DOUBLED].items():
                print("%s = %s" % (figure, number(value)))
        if DOUBLED in results and NOMINAL in results:
            for figure, value in comparison(results[DOUBLED], results[NOMINAL]):
                print("%s = %s" % (figure, number(value)))
            for figure, value in results[DOUBLED].items():
                share = relative_move(value, results[NOMINAL][figure])
                print("note: %s moves from %s to %s%s" % (
                    figure, number(results[NOMINAL][figure]), number(value),
                    "" if share is None else " (%+.2f %%)" % share))
        elif NOMINAL in results:
            for figure, value in results[NOMINAL].items():
                print("%s_%s = %s" % (figure, NOMINAL_TAG, number(value)))
            print("note: %s runs at %s but not at %s" % (name, NOMINAL, DOUBLED))
        elif args.compare:
            print("note: %s fails at %s as well as at %s" % (name, NOMINAL, DOUBLED))
        sys.stdout.flush()
    benchlib.print_cpu()
    print("bench_wall_s = %.0f" % (time.time() - started), flush=True)
    for failure in failures:
        print("wireload part failed: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
