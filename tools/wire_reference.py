#!/usr/bin/env python3
"""Wire load bench's 0.15 fF record.

    python3 tools/wire_reference.py --run "CI rehearsal of ..." \
        [--values build/signoff/putbackpll/spec/values.csv]

In CI the wireload bench runs its parts at 0.3 fF only, since benches share no results. It prints
each figure beside that figure's value at 0.15 fF from the last clean-clone CI run, which this
script copies from that run's spec/values.csv into bench/wire_reference.csv. Each wire_ROW of the
locked limits is paired with ROW, and the figure keeps the wire row's name (wireload.NAME). A row
judged at several temperatures is taken at the corner's own. A figure that the run did not print
is written with an empty value, and the bench says so.
"""
import argparse
import csv
import io
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "putbackpll.limits.toml")
OUT = os.path.join(ROOT, "bench", "wire_reference.csv")
HEADER = ["corner", "figure", "value", "row", "where"]


def pairs(limits):
    """[(wire row, its figure's name, the row at 0.15 fF, the row's temperatures or None)] from
    the limits' text."""
    rows = {r["name"]: r for r in tomllib.loads(limits).get("spec", [])}
    out = []
    for name, row in rows.items():
        if not name.startswith("wire_"):
            continue
        bench, _, figure = row["figure"].partition(".")
        base = rows.get(name[len("wire_"):])
        if bench != "wireload" or base is None:
            raise ValueError("%s has no row at 0.15 fF or is not the wireload bench's" % name)
        out.append((name, figure, base["name"], base.get("at", {}).get("temp")))
    if not out:
        raise ValueError("the limits have no wire rows")
    return out


def corners(limits):
    """[(corner, its own temperature)] from the limits' text."""
    return [(c["name"], c["temp"]) for c in tomllib.loads(limits)["corner"]]


def values(text):
    """{(row, where): value text} from a run's values.csv. Raises ValueError when garbled."""
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise ValueError("not a values.csv")
    out = {}
    for line in lines[1:]:
        if not line:
            continue
        if len(line) < 3:
            raise ValueError("garbled line %r" % ",".join(line))
        float(line[2])
        if (line[0], line[1]) in out:
            raise ValueError("%s at %s twice" % (line[0], line[1]))
        out[(line[0], line[1])] = line[2]
    return out


def record(run, limits, table):
    """The record's text: the run, then one line a corner and wire figure."""
    buffer = io.StringIO()
    buffer.write("# Figures at 0.15 fF for the wireload bench, from the run below: written by "
                 "tools/wire_reference.py, do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["run", run])
    writer.writerow(HEADER)
    for corner, temp in corners(limits):
        for _, figure, row, temps in pairs(limits):
            where = corner if temps is None else "%s temp=%g" % (corner, temp)
            writer.writerow([corner, figure, table.get((row, where), ""), row, where])
    return buffer.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run's name as the README gives it")
    parser.add_argument("--values", default=os.path.join(ROOT, "build", "signoff", "putbackpll",
                                                         "spec", "values.csv"))
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args()
    print("reading %s" % args.values, flush=True)
    try:
        text = record(args.run, open(LIMITS).read(), values(open(args.values).read()))
    except (OSError, ValueError, KeyError) as e:
        print("error: %s" % e, file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    empty = sum(1 for line in text.splitlines()[3:] if line.split(",")[2] == "")
    print("wrote %s: %d figures, %d without a value" % (args.out, len(text.splitlines()) - 3,
                                                       empty))
    return 0


if __name__ == "__main__":
    sys.exit(main())
