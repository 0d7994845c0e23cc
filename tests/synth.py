"""Synthetic signals and files with known answers for the tests."""
import numpy as np


def write_raw(path, columns, npts=None, flags="real", binary=True, cut=0):
    """An ngspice binary raw file holding COLUMNS ({name: array}, time first).

    NPTS overrides the header's point count, FLAGS its flags line; CUT drops that many bytes
    from the end of the data.
    """
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=np.float64) for n in names])
    kinds = ["time" if n == "time" else "current" if n.startswith("i(") else "voltage"
             for n in names]
    head = ["Title: test deck", "Plotname: Transient Analysis", "Flags: %s" % flags,
            "No. Variables: %d" % len(names),
            "No. Points: %s" % (len(data) if npts is None else npts), "Variables:"]
    head += ["\t%d\t%s\t%s" % (k, n, kind) for k, (n, kind) in enumerate(zip(names, kinds))]
    body = data.astype("<f8").tobytes()
    if cut:
        body = body[:-cut]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        f.write(b"Binary:\n" if binary else b"Values:\n")
        f.write(body)


def clock_points(rises, falls, edge, vhigh):
    """Corner points (t, v) of a clock that starts low and crosses vhigh/2 upward at RISES and
    downward at FALLS, with linear edges of EDGE seconds."""
    events = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    t, v = [], []
    for te, s in events:
        t += [te - edge / 2, te + edge / 2]
        v += [0.0, vhigh] if s > 0 else [vhigh, 0.0]
    return np.array(t), np.array(v)


def sample(grid, points):
    """A clock given by its corner points, sampled on GRID."""
    t, v = points
    return np.interp(grid, t, v, left=0.0, right=v[-1])


def pm_edges(f0, n, beta, fm, t0=0.0):
    """Rising edges of a carrier at F0 phase-modulated by sum(beta_i cos(2 pi fm_i t)).

    The edge k is where 2 pi f0 t + phi(t) = 2 pi k, solved by fixed-point steps.
    """
    k = np.arange(n)
    t = t0 + k / f0
    for _ in range(6):
        phi = sum(b * np.cos(2 * np.pi * f * t) for b, f in zip(beta, fm))
        t = t0 + (k - phi / (2 * np.pi)) / f0
    return t
