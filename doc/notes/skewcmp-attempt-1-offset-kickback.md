# skewcmp, attempt 1: offset and kickback over their targets

What was run: bench/skewcmp.py at tt on 2026-12-21 from 03:59 to 04:27 UTC, with 7 bisection
steps (the bench now takes 5), on the cell that stands beside this note: two auto-zeroed
inverter stages a side, input plates switched from A's held nodes to B's, and a 16-fin latch
behind output-stored coupling capacitors.

What went wrong: the offset over seeds 1 to 20 came to 5.34 mV at 3 sigma (0.79 mV mean) in
held differences, against 5 mV, and the comparator moved B's held difference by 0.88 mV and
A's by 0.51 mV at the skew where B reads as A, against 0.5 mV.

The same bench at ff (04:32 to 04:56 UTC, 5 bisection steps) gave 8.75 mV and 1.08 mV.

| figure | tt | ff | target |
|---|---|---|---|
| skewcmp_offset3s_mv | 5.34 | 8.75 | 5 |
| skewcmp_kickback_mv | 0.88 | 1.08 | 0.5 |
| skewcmp_power_uw | 5.9 | 7.5 | 50 |
| skewcmp_gain_mv_per_ps | 7.18 | 8.12 | |

Cause: the two sides are separate single-ended chains with no common-mode rejection. The
auto-zero switches' and the plate switches' injection leaves a common step of several mV on each
stage, so a seed's stages work some way from the points where their offsets were stored, and
the stored offsets no longer cancel. The kickback is charge sharing of the plates: each plate
carries the other hold's level, and A's held difference moves by about 0.4 of B's held
difference minus A's. It vanishes only where B equals A, and a seed's own switch injection
shifts that point.

What to try next: a differential first stage with a tail (common steps rejected before the
gain), plate switches opened in the order that stores their injection, and plates that a
short reset to the held level's common mode starts from the same voltage on both sides.
