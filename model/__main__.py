"""Model figures from a model bench run."""
import sys

from . import corner, stepped, trim

USAGE = """usage: python3 -m model RUN [RUN ...]          the model's figures
       python3 -m model standby BLOCKS [--n N]    standby and wake at +-1 % drift, relock
       python3 -m model stepped BLOCKS            cold start and relock at every N
RUN and BLOCKS are a model bench run's blocks.json or its folder."""


def standby(args):
    """Relock after standby at +1 % and -1 % drift at each N (or one), and the worst."""
    if not args or len(args) not in (1, 3) or (len(args) == 3 and args[1] != "--n"):
        raise ValueError(USAGE)
    blocks = trim.load_blocks(args[0])
    ratios = stepped.RATIOS
    if len(args) == 3:
        try:
            ratios = (int(args[2]),)
        except ValueError:
            raise ValueError("N %r is not a number" % args[2]) from None
        if ratios[0] not in stepped.RATIOS:
            raise ValueError("N = %d is not one of %s" % (ratios[0], stepped.RATIOS))
    print("progress: standby and wake at %s from %s" % (blocks["corner"], args[0]), flush=True)
    times, worst = stepped.relock(blocks, ratios)
    for (n, sign, offset), t in times.items():
        name = "relock_n%d_%s_fb_%s_ns" % (n, "plus" if sign > 0 else "minus",
                                            "late" if offset > 0 else "early")
        print("%s = %s" % (name, "none" if t is None else "%d" % t), flush=True)
    if worst is None:
        raise ValueError("a wake did not relock")
    print("relock_ns = %d" % worst)


def main(args):
    if not args or args[0] in ("-h", "--help"):
        print(USAGE)
        return 0 if args else 2
    if args[0] == "standby":
        standby(args[1:])
        return 0
    if args[0] == "stepped":
        if len(args) != 2:
            raise ValueError(USAGE)
        blocks = trim.load_blocks(args[1])
        print("progress: stepped mode at %s from %s" % (blocks["corner"], args[1]), flush=True)
        for name, value, form in stepped.figures(blocks):
            print(("%s = " + form) % (name, value), flush=True)
        return 0
    table = trim.read_table()
    for path in args:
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
