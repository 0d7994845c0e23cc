"""Model figures from a model bench run."""
import sys

from . import corner, trim

USAGE = "usage: python3 -m model RUN [RUN ...]  (a model bench run's blocks.json or its folder)"


def main(paths):
    if not paths or paths[0] in ("-h", "--help"):
        print(USAGE)
        return 0 if paths else 2
    table = trim.read_table()
    for path in paths:
        blocks = trim.load_blocks(path)
        print("progress: model at %s from %s" % (blocks["corner"], path), flush=True)
        corner.print_report(corner.report(blocks, table))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as e:
        print("error: %s" % e, file=sys.stderr)
        sys.exit(1)
