# loop bench: the ten cycles took their baseline from a run on other shunts

## What failed

The CI rehearsal of 2026-12-23, 14:11 UTC (.ci/run on a clean clone of 2969231, the ring with the
widened band bank) printed locked = 0 at ff. The settling run had settled, the hand-over error was
-1.5 ppm and both starts of the ten transistor cycles showed 24 ring cycles a period, but the start
with the ring early read a pump correction of +1.105 nA, the wrong sign:

| run | settling run's shunt | first edge against the settled phase | correction early / late |
|---|---|---|---|
| ring before the bank change, ff | 1 GOhm | -2.91 / +2.65 ps | -9.931 / +6.602 nA |
| widened bank, ff, rehearsal | 0.5 GOhm | -2.32 / +3.21 ps | +1.105 / +17.412 nA |
| widened bank, ff, after the fix | 0.5 GOhm | -2.87 / +2.69 ps | -10.001 / +6.535 nA |

## Cause

The settling run found no operating point on spicerun's first option set and finished on the
second, whose shunts are 0.5 GOhm from every node, while the ten cycles ran on the first, 1 GOhm.
The correction is each run's mean pump current less the settling run's, so the two baselines
differed by the shunts' own current into the pump's output (9.676 nA against 5.005 nA before), a
few nA, as the pending item offset-solver-shunt-bias describes for the offset bench. The same
mismatch also moved where the whole deck's ring started against the settled phase.

## Fix

spicerun records the option set that each run finished with and takes an option set to try first.
The ten cycles start on the settling run's set, and print a note when they had to finish on
another. The loop bench at ff on the widened bank (signoff sim loop --corner ff, development run
of 2026-12-23) then locked with the figures in the last row above, which match the ring before the
change.
