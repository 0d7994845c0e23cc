#!/usr/bin/env python3
"""Fitted blocks for the stepped mode's cases."""
import json
import os
import sys

USAGE = "usage: python3 tools/strip_blocks.py BLOCKS.json OUT.json SOURCE  (SOURCE names the run)"
# Keep what model/stepped.py and model/trim.py read; drop the noise data
KEEP = ("corner", "vdd", "temp", "res_scale", "cap_scale", "filter_design", "filter", "lock",
        "oscillator_points", "gm_s", "pump_curve", "pump_lag_s", "sampler", "delta", "detector")


def strip(blocks, source):
    """The blocks without what the stepped mode does not read, and a generated_by key."""
    missing = [k for k in KEEP if k not in blocks]
    if missing:
        raise ValueError("not a model bench blocks file: %s missing" % ", ".join(missing))
    out = {"generated_by": "tools/strip_blocks.py from %s" % source}
    out.update((k, blocks[k]) for k in KEEP)
    return out


def main(args):
    if len(args) != 3:
        raise ValueError(USAGE)
    path, target, source = args
    try:
        with open(path) as f:
            blocks = json.load(f)
    except (OSError, ValueError) as e:
        raise ValueError("%s: %s" % (path, e)) from None
    out = strip(blocks, source)
    with open(target, "w") as f:
        json.dump(out, f, indent=1)
        f.write("\n")
    print("progress: wrote %s (%d bytes) from %s" % (target, os.path.getsize(target), path))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(1)
