# Model: the sampler takes over 5.6 ps from its unstable zero at ss, N = 28

## What was run

The reference-stepped mode's acquisition from 16 ring phases at the divider's release (design
review R1), `python3 -m model stepped tests/cases/blocks-ss.json`, on 2026-12-21 at 03:20 UTC, with
the fb offset from refd at -15 and +15 ps. The mode records, at the edge where SETTLE powers up the
sampler and pump, half a ring period less the output phase's distance from the lock point. Below
that margin the sampler pulls toward the neighbouring ring edge.

## What went wrong

All 32 runs at N = 20 and at N = 28 lock on the divider-aligned edge at tt, ss and ff, but the
least hand-over margin at N = 28 is small.

| corner | N = 20 | N = 28 | half ring period at N = 28 |
|---|---|---|---|
| tt | 44.5 ps | 15.8 ps | 71.4 ps |
| ss | 38.8 ps | 5.6 ps | 71.4 ps |
| ff | 54.8 ps | 26.8 ps | 71.4 ps |

R1 asks for 10 ps. The relock after standby at ss meets the same case with 5.8 ps, and there the
sampler needs 49 cycles to pull in (model-stepped-relock.md).

## Cause

lk opens once fb lies within w of refd, and SETTLE starts 10 cycles later, while the helper is
still creeping toward its dead zone's edge. When fb comes from the late side, the output phase at
the hand-over is about w + |offset| + the sampler's zero from the lock point: 52 + 15 + 2.3 ps at
ss against 71.4 ps. R1 bounded the dead zone by 71 - offset - 10 ps, but the sampler sees the
window, which is 10 ps wider than the dead zone, not the dead zone.

## Fix

Not made here: the window and the dead zone are the lockdet's and the pfd's, and the offset will
come from the delay bench. Bound the window rather than the dead zone, so that w + |offset| + the
sampler's zero + 10 ps stays within half a ring period at N = 28 (w at most 44 ps at ss with a
15 ps offset), or keep the offset at ss under 7 ps. The window and dead zone here come from the
scratch runs in lockdet-window.md and pfd-deadzone-spread.md, and the offset is at its bound, so
the margin moves with the delay bench's measured values.
