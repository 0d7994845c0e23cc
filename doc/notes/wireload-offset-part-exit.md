# Wire loads: a seed with no lock point voided every wire row

## What was run

The wireload bench's offset part alone at tt (`PUTBACKPLL_WIRE_PARTS=offset signoff sim
signoff/putbackpll.toml wireload --corner tt`) on 2026-12-21, in the worktree that puts the wireload
bench's vco, offset and loop parts into CI.

## What went wrong

At 0.3 fF the offset bench finds no lock point for seed 10 at N = 20 and 28 and for seed 13 at
N = 20, as it finds none for seed 10 at 0.15 fF. It exits 1, so the wireload bench exited 1 too.
Signoff then judged none of the bench's figures. Every wire row, wire_fmin, wire_fmax and
wire_band_overlap among them, read "not measured", although the vco part had printed its figures.
In CI the wire rows of the vco and loop parts would have failed for as long as static_phase does.

## Cause

A command bench that exits non-zero voids all of its figures in signoff. The offset bench used
the same exit code for a failed simulation and for a seed with no lock point, which is a measured
result, so the wireload bench could not tell the two apart.

## Fix

The offset bench now exits with code 3 (`NO_LOCK_POINT_EXIT`) when every simulation ran but a seed
has no lock point, and with 1 for anything else. The wireload bench takes code 3 from its offset
part as a result. It prints the offset bench's error line and a note that the part has no figures,
prints no spe3s_ps, and exits 0 when nothing else failed. wire_static_phase then fails for want of
its figure, as static_phase does, and signoff still judges the other wire rows. A failed simulation
in any part still makes the wireload bench exit 1.
