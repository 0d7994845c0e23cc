# offset: most of each transient deck's time points did not move the figure

The offset bench (`bench/offset.py`) cost 15 to 23 core-minutes a corner, and the wireload bench's
offset part costs as much again. This note records where its time went, what was cut and the checks
behind each cut. What it measures is unchanged: seeds 1 to 20, N = 20 and 28, three output levels
and every seed's zero.

## What went wrong

Each transient instance ran 1843 time points over 6.07 ns. About 750 of them sat in the four
fine-step spans about the reference edges, where a breakpoint every 4 ps cuts the step to 0.4 ps
after each one. Most of the rest were set by the 5 ps maximum step between those spans, where the
held values and the pump barely move.

## Fix

1. The step between the fine spans is now at most a twentieth of a ring period (`largest_step`),
   10 ps at N = 20 and 7 ps at N = 28, against 5 ps before. A deck that fails at that step on the
   first option set runs again at 5 ps as before (`TMAX_RETRY`), with every option set and solver,
   so a failure at the larger step cannot fall through to the second option set's bias
   (doc/notes/offset-solver-shunt-bias.md).
2. The fine spans now end 20 ps after the last clock crossing (`FINE_AFTER`) instead of 60 ps.

A deck now runs 1139 time points at N = 20 and about 1380 at N = 28, instead of 1843.

## Check

Each change was checked by running decks of the bench's runs at tt again with only that change, and
reading each instance's phase from ck and mean current as the bench does. The first four rows are
decks of the landed bench's run, the N = 28 rows at 7 and 10 ps a deck of a run with the wire loads.

| deck (tt) | change | time points | largest phase move | largest current move |
|---|---|---|---|---|
| n20_pass0_g0, 7 seeds | step 10 ps | 1301 | 0.000 ps | 0.001 nA |
| n28_pass0_g0, 7 seeds | step 10 ps | 1305 | 0.000 ps | 0.001 nA |
| n28_shape, 8 phases | step 10 ps | 1303 | 0.000 ps | 0.002 nA |
| n20_pass0_g0, 7 seeds | step 10 ps, fine spans to +20 ps | 1139 | 0.000 ps | 0.003 nA |
| n20_pass0_g0, 7 seeds | step 10 ps, fine spans to +10 ps | 1090 | 0.000 ps | 0.007 nA |
| n28_pass0_g1, 7 seeds, wire loads | step 7 ps | 1379 | 0.000 ps | 0.000 nA |
| n28_pass0_g1, 7 seeds, wire loads | step 10 ps | failed at 0.72 ns | | |
| n20_pass0_g0, 7 seeds | fine breakpoints every 8 ps | 1532 | 0.44 ps | 4.1 nA |
| n28_shape, 8 phases | step 15 ps | failed at 20 ps | | |

At about 7 nA/ps, 0.003 nA is 0.0004 ps of zero. Newton iterations, which set the core time, fell
from 6408 to 4433 on the fourth row's deck. The fine breakpoints stay at 4 ps, since 8 ps moved the
zeros by up to 0.7 ps. A step of 10 ps at N = 28 failed on three of eight decks of a whole run with
the wire loads, each with "timestep too small" at refin, so N = 28 takes 7 ps. The larger step was
not tried at ss or ff, where the retry at 5 ps takes over whenever it fails.

## Cost

Runs of `PUTBACKPLL_JOBS=1 signoff sim signoff/putbackpll.toml offset --corner tt` on
2026-12-21. The machine carried other helpers' simulations throughout, which moved the core time
of unchanged decks by up to 26 % from run to run. The paired runs ran at the same time, so they
compare best.

| run at tt | instance runs at N = 20 / 28 | core-seconds | wall seconds |
|---|---|---|---|
| landed bench, CI rehearsal of 2026-12-21 (13:52 UTC) | 39 / 39 | 879 | 788 |
| landed bench, alone | 39 / 39 | 778 | 841 |
| this bench, alone | 41 / 43 | 888 | 891 |
| landed bench, paired | 39 / 39 | 989 | 989 |
| this bench, paired | 41 / 43 | 813 | 813 |

In the paired runs the shape and pass decks took 10.4 s an instance run before and 7.7 s after.
The bench as a whole took 18 % less, since the wire loads that this bench now carries
(doc/notes/wireload-ports-unloaded.md) moved some seeds' zeros and cost six more instance runs.
The landed bench's repeated runs printed the same zeros, and so did this bench's, to the last digit.
The aim of 12 core-minutes a corner is not met at tt. The oscillator runs (about 90 s) and the
static decks (about 80 s) were not changed.
