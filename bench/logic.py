"""Logic bench: the RTL against the model, cycle by cycle."""
import argparse
import copy
import os
import random
import re
import shutil
import subprocess
import sys
import time

# Import the model package before bench/ (and bench/model.py) comes first on the path
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import logic, trim  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
from benchlib import progress  # noqa: E402

RTL = os.path.join(ROOT, "rtl")
CASES = os.path.join(ROOT, "tests", "cases")
CORNERS = ("tt", "ss", "ff")
JOBS = 2                    # vvp runs side by side
RANDOM_CYCLES = 4000        # edges a random case
RANDOM_CASES = 4            # random cases beside the model's
STICKY_BITS = {"lol": 0x20, "err": 0x40}    # STATUS bits of the sticky flags
STICKY_STEP = 1.03          # frequency step that loses lock in the sticky case
RESULT = re.compile(r"^cycles (\d+) mismatches (\d+)$", re.M)
RESET_RESULT = re.compile(r"^reset checks (\d+) failures (\d+)$", re.M)
MISMATCH = re.compile(r"^mismatch: .*$", re.M)


class BenchFailed(Exception):
    """A tool is missing, a run crashed or printed no result, or a trace is garbled."""


# --- Building and running the RTL -----------------------------------------------------------------

def sources():
    """The design's files, without the benches."""
    files = sorted(os.path.join(RTL, f) for f in os.listdir(RTL) if f.endswith(".sv"))
    if not files:
        raise BenchFailed("no RTL in %s" % RTL)
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchFailed("%s is not on PATH" % name)
    return path


def build(folder, bench):
    """Compile the design with rtl/tb/BENCH.sv. Returns the vvp file."""
    out = os.path.join(folder, bench + ".vvp")
    command = [tool("iverilog"), "-g2012", "-o", out] + sources() + [
        os.path.join(RTL, "tb", bench + ".sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.exists(out):
        raise BenchFailed("iverilog failed on %s:\n%s" % (bench, done.stdout + done.stderr))
    return out


def simulate(compiled, *plusargs):
    """vvp on COMPILED. Returns its output; raises BenchFailed on a crash."""
    done = subprocess.run([tool("vvp"), "-n", compiled] + list(plusargs), capture_output=True,
                          text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchFailed("vvp %s exited with %d:\n%s" % (os.path.basename(compiled),
                                                          done.returncode, text[-2000:]))
    return text


def parse_result(text):
    """(cycles, mismatches, first mismatch lines) from the trace bench's output."""
    errors = [line for line in text.splitlines() if line.startswith("error:")]
    found = RESULT.findall(text)
    if errors or len(found) != 1:
        raise BenchFailed("trace bench printed %s" % (errors[0] if errors else
                                                      "%d result lines" % len(found)))
    cycles, mismatches = (int(v) for v in found[0])
    return cycles, mismatches, MISMATCH.findall(text)


def parse_reset(text):
    """(checks, failures) from the reset test's output."""
    found = RESET_RESULT.findall(text)
    if len(found) != 1:
        raise BenchFailed("reset test printed %d result lines" % len(found))
    checks, failures = (int(v) for v in found[0])
    if checks == 0:
        raise BenchFailed("reset test made no checks")
    return checks, failures


# --- Cases -------------------------------------------------------------------------------------

class RandomCase:
    """A case of seeded random stimulus around a toy ring, recorded through the model."""

    def __init__(self, name, text):
        self.name = name
        self.lines = text
        self.failures = []


def random_case(seed, cycles=RANDOM_CYCLES):
    """Register writes, sleep, resets, lk and sk patterns and fb edges from a toy ring whose
    frequency follows b and the presets. Most writes are legal so that the sequence goes deep."""
    rng = random.Random(seed)
    lg = logic.Logic()
    out = lg.outputs()
    phase, settled, sleep_left = rng.random(), 0, 0
    skew_target = rng.randrange(256)
    centre = rng.uniform(5.2, 6.8)            # GHz at band 8
    miss_rate = rng.choice([0.001, 0.02, 0.2])
    calm = rng.choice([0, 1800, 2600])        # edges before the first disturbance
    spread = rng.choice([0.1, 0.5, 0.5, 0.5, 1.3])    # GHz from pre_mid to pre_lo or pre_hi
    lines = ["# case random_%d" % seed]
    drive = dict(rst_n=0, sleep=0, we=0, addr=0, wdata=0)
    for k in range(1, cycles + 1):
        drive["we"] = 0
        drive["addr"] = rng.randrange(16)
        if k > 2:
            drive["rst_n"] = 1
        # Write a register now and then
        if k > calm and rng.random() < 0.001:
            drive["we"] = 1
            choice = rng.random()
            if choice < 0.3:
                drive["addr"], drive["wdata"] = 1, rng.choice([20, 22, 24, 26, 28, 21, 30, 0])
            elif choice < 0.5:
                drive["addr"], drive["wdata"] = 5, rng.choice([0x20, 0x40, 0x60, 0xff])
            elif choice < 0.8:
                drive["addr"], drive["wdata"] = rng.randrange(2, 5), rng.randrange(256)
            else:
                drive["addr"], drive["wdata"] = rng.randrange(16), rng.randrange(256)
        # Sleep for a while now and then, and reset rarely
        if sleep_left:
            sleep_left -= 1
        elif k > calm and rng.random() < 0.001:
            sleep_left = rng.randrange(1, 60)
        drive["sleep"] = int(sleep_left > 0)
        if k > calm and rng.random() < 0.0002:
            drive["rst_n"] = 0
        # Place the toy ring's fb edges, none while divn is held in reset
        times = []
        if not out["pd_vco"] and not out["div_rst"]:
            ghz = centre * (1 - 0.03 * (out["b"] - 8)) + spread * (out["pre_hi"] - out["pre_lo"])
            divide = 2 * (out["r"] + 10)
            phase += ghz * 4 / divide
            edges = int(phase)
            phase -= edges
            times = logic.even_fb_times(min(edges, logic.FB_MOST), rng.random())
        # Report lock once the helper has run a while, with misses
        acquiring = out["pfd_en"] or out["lock"] or out["state"] == logic.SKEWCAL
        settled = settled + 1 if acquiring else 0
        lk = int(settled > 12 and rng.random() > miss_rate)
        sk = int(out["d"] > skew_target) if rng.random() > 0.15 else rng.randrange(2)
        inputs = dict(drive, lk=lk, sk=sk)
        out = lg.step(dict(inputs, fb_edges=len(times)))
        lines.append(logic.trace_line(k, inputs, times, out))
    return RandomCase("random_%d" % seed, "\n".join(lines) + "\n")


def load_corner_blocks():
    """{corner: blocks} from tests/cases/blocks-CORNER.json."""
    blocks = {}
    for corner in CORNERS:
        path = os.path.join(CASES, "blocks-%s.json" % corner)
        try:
            blocks[corner] = trim.load_blocks(path)
        except ValueError as e:
            raise BenchFailed(str(e)) from None
    return blocks


def clear_on_set(run, flag, limit):
    """Step RUN until the edge on which the logic sets FLAG (lol or err), at most LIMIT edges, and
    write a STATUS clear of FLAG on that edge. A copy of the run one edge ahead finds the edge.
    Returns whether the edge came."""
    for _ in range(limit):
        ahead = copy.deepcopy(run)
        ahead.step()
        if getattr(ahead.logic.reg, flag) and not getattr(run.logic.reg, flag):
            run.write(logic.ADDR_STATUS, STICKY_BITS[flag])
            return True
        run.step()
    return False


def sticky_case(stepped, blocks):
    """A sticky flag set by the logic in the cycle of a STATUS write that clears it stays set
    (design review R32). A ring with 0.4 of the measured tuning ends its trim in ERROR, which sets
    err. In ERROR, with the ring off, the measured ring takes its place, an N write reruns the
    sequence to lock, and a 3 % frequency step loses lock, which sets lol."""
    name = "sticky_set_in_clear_cycle"
    run = stepped.Run(blocks, name, seed=13, kvco_scale=0.4)
    failures = []
    run.reset(2)

    # Clear err on the edge that sets it
    run.until(run.in_state(stepped.STATE["TRIM"]), stepped.COLD_CYCLES)
    if not clear_on_set(run, "err", stepped.COLD_CYCLES):
        failures.append("the trim did not set the error bit")
    elif not run.logic.reg.err or not run.read(logic.ADDR_STATUS) & STICKY_BITS["err"]:
        failures.append("the error bit was cleared by a STATUS write in its set cycle")
    run.write(logic.ADDR_STATUS, STICKY_BITS["err"])
    if run.read(logic.ADDR_STATUS) & STICKY_BITS["err"]:
        failures.append("a STATUS write in ERROR did not clear the error bit")

    # Lock on the measured ring
    if run.out["pd_vco"] != 1:
        failures.append("the ring runs in ERROR")
    run.analog.ring = stepped.Ring(blocks)
    run.write(logic.ADDR_N, 24)
    if run.settle(stepped.COLD_CYCLES) is None:
        failures.append("did not lock at N = 24 after ERROR")

    # Clear lol on the edge that sets it
    run.analog.drift *= STICKY_STEP
    if not clear_on_set(run, "lol", stepped.COLD_CYCLES):
        failures.append("the frequency step did not lose lock")
    elif not run.logic.reg.lol or not run.read(logic.ADDR_STATUS) & STICKY_BITS["lol"]:
        failures.append("the loss-of-lock bit was cleared by a STATUS write in its set cycle")
    if run.settle(stepped.COLD_CYCLES) is None:
        failures.append("did not lock again after the step")
    if not run.read(logic.ADDR_STATUS) & STICKY_BITS["lol"]:
        failures.append("the loss-of-lock bit did not hold through the relock")
    run.cycles(16)
    return stepped.Case(name, run, failures)


def model_cases():
    """The reference-stepped model's cases at the three corners' blocks, and the sticky case on
    tt's."""
    try:
        from model import stepped
    except ImportError as e:
        raise BenchFailed("model/stepped.py does not import (%s)" % e) from None
    try:
        blocks = load_corner_blocks()
        cases = stepped.logic_cases(blocks)
        case = sticky_case(stepped, blocks["tt"])
    except ValueError as e:
        raise BenchFailed("the model's cases: %s" % e) from None
    progress("case %s: %d cycles, %d model failures" % (case.name, case.figures["cycles"],
                                                       len(case.failures)))
    return cases + [case]


def case_text(case):
    return case.lines if isinstance(case.lines, str) else "\n".join(case.lines) + "\n"


def check_case(case):
    """Parse a case's trace and replay it through the model: a trace that does not parse or that
    the model does not reproduce is garbled. Returns the text and where the trace breaks the
    divider's rules."""
    text = case_text(case)
    try:
        trace = logic.parse_trace(text, case.name)
    except ValueError as e:
        raise BenchFailed("garbled trace: %s" % e) from None
    differ = trace.replay()
    if differ:
        k, field, recorded, model = differ[0]
        raise BenchFailed("garbled trace %s: edge %d %s is %d, the model gives %d"
                          % (case.name, k, field, recorded, model))
    return text, trace.divider_breaks()


# --- The bench ---------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="putbackpll logic bench")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--random", type=int, default=RANDOM_CASES, metavar="COUNT",
                        help="seeded random cases besides the model's (default %(default)s)")
    parser.add_argument("--seed", type=int, default=1, help="first random seed")
    parser.add_argument("--no-model", action="store_true",
                        help="skip the model's cases (random cases only)")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    started = time.time()
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic bench: give --dir or run under signoff", file=sys.stderr)
        return 1
    os.makedirs(folder, exist_ok=True)
    try:
        progress("building the RTL with iverilog")
        tool("vvp")
        trace_bench = build(folder, "logic_tb")
        reset_bench = build(folder, "reset_tb")

        progress("reset test")
        checks, reset_failures = parse_reset(simulate(reset_bench))
        print("case reset: checks %d, failures %d" % (checks, reset_failures), flush=True)

        cases = []
        if not args.no_model:
            progress("model cases at %s" % ", ".join(CORNERS))
            cases += model_cases()
        for seed in range(args.seed, args.seed + args.random):
            progress("random case, seed %d" % seed)
            cases.append(random_case(seed))
        if not cases:
            raise BenchFailed("no cases to run")
        names = [case.name for case in cases]
        if len(set(names)) != len(names):
            raise BenchFailed("two cases share a name")
        traces, breaks = [], []
        for case in cases:
            path = os.path.join(folder, "%s.trace" % re.sub(r"[^A-Za-z0-9_.-]", "_", case.name))
            text, found = check_case(case)
            with open(path, "w") as f:
                f.write(text)
            traces.append(path)
            breaks.append(found)

        progress("%d cases on the RTL, %d at once" % (len(cases), JOBS))

        def replay(path):
            return parse_result(simulate(trace_bench, "+trace=%s" % path))

        failures = reset_failures
        for case, found, result in zip(cases, breaks, benchlib.run_all(replay, traces, JOBS)):
            cycles, mismatches, lines = result
            print("case %s: cycles %d, mismatches %d, model failures %d, divider rule breaks %d"
                  % (case.name, cycles, mismatches, len(case.failures), len(found)), flush=True)
            for line in lines[:3]:
                print("  %s" % line, flush=True)
            for text in case.failures:
                print("  model: %s" % text, flush=True)
            for text in found[:3]:
                print("  divider: %s" % text, flush=True)
            failures += mismatches + len(case.failures) + len(found)
    except BenchFailed as e:
        print("logic bench failed: %s" % e, file=sys.stderr, flush=True)
        return 1
    print("failures = %d" % failures)
    print("cases = %d" % (len(cases) + 1))
    print("bench_wall_s = %.1f" % (time.time() - started))
    benchlib.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
