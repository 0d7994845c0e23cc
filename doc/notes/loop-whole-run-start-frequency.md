# make loop: the whole run at ss missed model_match

## What was run

`make loop CORNER=tt` and `make loop CORNER=ss`, side by side from a clean clone of 8ea0574 with an
empty HOME, started at 18:21 UTC on 2026-12-21 beside a CI rehearsal.

## What went wrong

tt exited 0 (locked, spurs -79.85 / -69.32 dBc, model_error_pct 10.96 %). ss locked, with spurs of
-86.68 / -86.06 dBc, but exited non-zero: model_error_pct read 78.95 % against the 20 % of
model_match. Its step figures were meaningless as well (step peak -105.7 %).

## Cause

The whole run starts the ring 20 ps early at the oscillator run's control voltage. The whole deck's
own ring runs 0.124 % slow there (ss, R6's free-run check), so the loop starts with a frequency
error as well as the phase error. At ss the ring's edge swung from -14.5 ps to +45.7 ps against ck
and was still falling by about 0.5 ps a ns when the reference stepped at 250 ns. A swing of that
size leaves the sampler's linear range, so the linear model cannot follow it, and the step came
before the loop had settled.

## Fix

main_whole in bench/pll.py moves the start's control voltage by the free run's frequency error over
the oscillator curve's slope (vctl_loop_start_v), so the loop starts at the whole deck's own lock
point with only the 20 ps phase error. The runs after the fix are in the README (Set-up on a fresh
machine).
