#!/usr/bin/env python3
"""putbackpll wire load bench."""
import argparse
import concurrent.futures
import csv
import math
import os
import re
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
DEFAULT_PARTS = ("vco", "offset", "loop")
# Drop what would change a part's own runs: the loop's whole run or lock-only run, the model's
# noise switch
DROPPED = ("PUTBACKPLL_WHOLE", "PUTBACKPLL_LOCK_ONLY", "PUTBACKPLL_NOISE",
           "PUTBACKPLL_WIRE_PARTS", "PUTBACKPLL_WIRE_COMPARE")
# In CI the loop part runs only what its rows need: the fit, a settling run with no reference
# step and the two ten-cycle transistor runs, with no model comparison
LOCK_ONLY = {"PUTBACKPLL_LOCK_ONLY": "1"}
# The 0.15 fF figures of the last clean-clone CI run, written by tools/wire_reference.py
REFERENCE_FILE = os.path.join(HERE, "wire_reference.csv")
REFERENCE_HEADER = ["corner", "figure", "value", "row", "where"]


class Part:
    """A bench rerun by this one: its script under bench/, its options, the figures it gives, and
    the variables it runs with in CI (none with --compare)."""

    def __init__(self, name, script, options, figures, ci_environment=None, measured=None):
        self.name = name
        self.script = script
        self.options = tuple(options)
        self.figures = tuple(figures)
        self.ci_environment = dict(ci_environment or {})
        # exit codes by which the part says that it measured but has no figure, and why
        self.measured = dict(measured or {})


PARTS = {
    "vco": Part("vco", "vco.py", ["--own-temperature"], ["fmin_ghz", "fmax_ghz", "overlap_pct"]),
    "offset": Part("offset", "offset.py", [], ["spe3s_ps"],
                   measured={3: "a seed has no lock point (offset.NO_LOCK_POINT_EXIT)"}),
    "model": Part("model", "model.py", [],
                  ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps"]),
    "loop": Part("loop", "pll.py", [], ["locked", "spur250_dbc", "spur500_dbc"], LOCK_ONLY),
}
# What each part's figures come from, for the bench's output
SOURCES = {
    "vco": "bench/vco.py --own-temperature, every band at the corner's own temperature",
    "offset": "bench/offset.py, seeds 1 to 20 at N = 20 and 28 and three output levels",
    "model": "bench/model.py, the blocks measured at this load and the model refitted to them",
    "loop": "bench/pll.py, its own fit, settling run and ten-cycle transistor runs",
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


# --- the 0.15 fF record ---------------------------------------------------------------------------

def read_reference(text, corner):
    """(run, {figure: value or None}) of CORNER from the record's TEXT (tools/wire_reference.py):
    comment lines, then `run,<the run's name>`, the header, and one line a corner and figure with
    its value, empty where that run printed none. Raises ValueError on anything else."""
    rows = [r for r in csv.reader(line for line in text.splitlines()
                                  if line.strip() and not line.startswith("#"))]
    if len(rows) < 2 or len(rows[0]) != 2 or rows[0][0] != "run" or not rows[0][1].strip():
        raise ValueError("the record does not begin with the run it came from")
    if rows[1] != REFERENCE_HEADER:
        raise ValueError("the record's header is %r" % ",".join(rows[1]))
    found, corners = {}, set()
    for row in rows[2:]:
        if len(row) != len(REFERENCE_HEADER):
            raise ValueError("garbled record line %r" % ",".join(row))
        where, figure, value = row[0], row[1], row[2].strip()
        if not FIGURE_LINE.match("%s = " % figure) or not where:
            raise ValueError("garbled record line %r" % ",".join(row))
        if value and (not NUMBER.fullmatch(value) or not math.isfinite(float(value))):
            raise ValueError("garbled value in record line %r" % ",".join(row))
        corners.add(where)
        if where != corner:
            continue
        if figure in found:
            raise ValueError("%s recorded twice at %s" % (figure, corner))
        found[figure] = float(value) if value else None
    if corner not in corners:
        raise ValueError("the record has no figures at %s" % corner)
    return rows[0][1].strip(), found


def reference(corner, path=None):
    """read_reference of the committed record (or of PATH)."""
    with open(path or REFERENCE_FILE) as f:
        return read_reference(f.read(), corner)


# --- runs ----------------------------------------------------------------------------------------

def child_environment(folder, cw, environ=None, extra=None):
    """The environment of a part's run: signoff's variables with SIGNOFF_DIR set to FOLDER, the
    header and netlist as absolute paths, PUTBACKPLL_CW = CW, and the part's EXTRA variables."""
    env = dict(os.environ if environ is None else environ)
    for key in DROPPED:
        env.pop(key, None)
    env.update(extra or {})
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env[key] = os.path.abspath(env[key])
    env["SIGNOFF_DIR"] = folder
    env["PUTBACKPLL_CW"] = cw
    return env


def run_part(part, cw, top, extra=None):
    """Run PART at wire load CW in its own folder under TOP, with the EXTRA variables. Returns
    (figures, or {} when it measured and has none, or None; the reason it failed or has none, or
    None; wall s; CPU s). Its output goes to bench.log there; its progress and error lines are
    passed on as they come."""
    tag = "cw%03d" % round(benchlib.spice_number(cw) * 1e17)
    label = "%s at %s" % (part.name, cw)
    folder = os.path.join(top, "%s_%s" % (part.name, tag))
    os.makedirs(folder, exist_ok=True)
    log_path = os.path.join(folder, "bench.log")
    command = [sys.executable, os.path.join(HERE, part.script)] + list(part.options)
    benchlib.progress("%s: %s%s in %s" % (label, "".join("%s=%s " % kv for kv in
                                                         sorted((extra or {}).items())),
                                           " ".join(command[1:]), folder))
    started = time.time()
    lines = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=benchlib.ROOT,
                                   env=child_environment(folder, cw, extra=extra),
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            log.flush()
            lines.append(line)
            if line.startswith("progress: "):
                benchlib.progress("%s: %s" % (label, line[len("progress: "):].rstrip()))
            elif line.startswith("error: "):
                print("note: %s: %s" % (label, line.rstrip()), flush=True)
        # Reap the part alone: its own core time, with the runs it waited for, while the other
        # parts still run
        _, status, use = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
    wall, cpu = time.time() - started, use.ru_utime + use.ru_stime
    benchlib.progress("%s: exit %d, wall %.0f s, CPU %.0f s" % (label, code, wall, cpu))
    if code in part.measured:
        return {}, "%s: exit %d, %s (see %s)" % (label, code, part.measured[code], log_path), \
            wall, cpu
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
    parser.add_argument("--parts", default=os.environ.get("PUTBACKPLL_WIRE_PARTS"),
                        help="parts to run, of %s or all (default %s, and all with --compare)"
                        % (",".join(ORDER), ",".join(DEFAULT_PARTS)))
    parser.add_argument("--compare", action="store_true",
                        default=os.environ.get("PUTBACKPLL_WIRE_COMPARE", "") == "1",
                        help="run each part at %s as well, the loop part with its step and model "
                        "comparison, and print each figure's move from this run" % NOMINAL)
    args = parser.parse_args(argv)
    if args.parts is None:
        args.parts = "all" if args.compare else ",".join(DEFAULT_PARTS)
    try:
        args.parts = choose_parts(args.parts)
    except ValueError as e:
        parser.error(str(e))
    return args


def print_moves(doubled, nominal, sources):
    """Each figure's nominal value and move, and a note that names where each value came from:
    SOURCES[figure] is the nominal's source."""
    for figure, value in comparison(doubled, nominal):
        print("%s = %s" % (figure, number(value)))
    for figure, value in doubled.items():
        share = relative_move(value, nominal[figure])
        print("note: %s moves from %s at %s (%s) to %s at %s (this run)%s" % (
            figure, number(nominal[figure]), NOMINAL, sources[figure], number(value), DOUBLED,
            "" if share is None else ", %+.2f %%" % share))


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
    # Read the 0.15 fF record in CI, where no part runs at 0.15 fF
    run, recorded = None, {}
    if not args.compare:
        try:
            run, recorded = reference(ctx.corner)
            print("note: figures at %s come from %s (bench/wire_reference.csv, "
                  "tools/wire_reference.py), figures at %s from this run"
                  % (NOMINAL, run, DOUBLED), flush=True)
        except (OSError, ValueError) as e:
            failures.append("the 0.15 fF record: %s" % e)
            print("note: no figures at %s: the record cannot be read (%s)" % (NOMINAL, e),
                  flush=True)
    # Run every part at every load side by side, each with its own runs, then print in order
    loads = [DOUBLED, NOMINAL] if args.compare else [DOUBLED]
    jobs = [(name, cw) for name in args.parts for cw in loads]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {(name, cw): pool.submit(run_part, PARTS[name], cw, ctx.dir,
                                           {} if args.compare else PARTS[name].ci_environment)
                   for name, cw in jobs}
    outcomes = {job: future.result() for job, future in futures.items()}
    for name in args.parts:
        part = PARTS[name]
        extra = {} if args.compare else part.ci_environment
        how = SOURCES.get(name, part.script) + "".join(" with %s=%s" % kv
                                                       for kv in sorted(extra.items()))
        print("note: %s figures at %s come from %s" % (name, DOUBLED, how), flush=True)
        results = {}
        for cw in loads:
            figures, failure, wall, cpu = outcomes[(name, cw)]
            prefix = name if cw == DOUBLED else "%s_%s" % (name, NOMINAL_TAG)
            print("%s_wall_s = %.0f" % (prefix, wall))
            print("%s_cpu_s = %.0f" % (prefix, cpu), flush=True)
            if figures == {}:
                # a measured result, not a failed simulation: its rows fail for want of a figure
                print("note: %s has no figures: %s" % (name, failure), flush=True)
            elif failure:
                failures.append(failure)
                print("note: %s failed: %s" % (name, failure), flush=True)
            else:
                results[cw] = figures
        if args.compare:
            nominal = results.get(NOMINAL)
            sources = {figure: "this run" for figure in part.figures}
        else:
            nominal = {f: recorded[f] for f in part.figures if recorded.get(f) is not None}
            sources = {f: run for f in nominal}
            for figure in part.figures:
                if recorded.get(figure, 0) is None:
                    print("note: %s has no value at %s: %s printed none" % (figure, NOMINAL, run))
                elif run and figure not in recorded:
                    print("note: %s has no value at %s: the record holds none" % (figure, NOMINAL))
        # Print the doubled load's figures, then the nominal's and the moves
        if DOUBLED in results:
            for figure, value in results[DOUBLED].items():
                print("%s = %s" % (figure, number(value)))
            common = {f: v for f, v in results[DOUBLED].items() if nominal and f in nominal}
            if common:
                print_moves(common, {f: nominal[f] for f in common}, sources)
        elif nominal:
            for figure, value in nominal.items():
                print("%s_%s = %s" % (figure, NOMINAL_TAG, number(value)))
            print("note: %s has figures at %s (%s) but none at %s"
                  % (name, NOMINAL, "this run" if args.compare else run, DOUBLED))
        elif args.compare:
            print("note: %s fails at %s as well as at %s" % (name, NOMINAL, DOUBLED))
        sys.stdout.flush()
    # benchlib prints the core time at exit (the Context registers it)
    print("bench_wall_s = %.0f" % (time.time() - started), flush=True)
    for failure in failures:
        print("wireload part failed: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
