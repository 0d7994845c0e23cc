# Model: relock after standby took 1016 ns at ss, over the 1000 ns limit

## What was run

The reference-stepped mode, `python3 -m model stepped tests/cases/blocks-CORNER.json`, at tt, ss
and ff on 2026-12-21 between 03:19 and 03:21 UTC, on the blocks of the CI rehearsal of 2026-12-20
(23:53 UTC). Each relock runs a cold start at N, moves the lock point to 20 mV inside the usable
range (what a slow drift while locked would do), enters standby, drifts the ring by 1 % toward that
edge and wakes. The fb offset from refd runs at both ends of its bound, -15 and +15 ps.

## What went wrong

| corner | relock, worst | where | design target | limit |
|---|---|---|---|---|
| tt | 816 ns | N = 20 at +1 %, N = 28 at -1 % | 800 ns | 1000 ns |
| ss | 1016 ns | N = 28, -1 %, fb offset -15 ps | 800 ns | 1000 ns |
| ff | 696 ns | N = 26, -1 % | 800 ns | 1000 ns |

The worst case at ss spends its 254 cycles as follows.

| step | cycles |
|---|---|
| sleep synchroniser | 2 |
| WAKE_PRESET | 8 |
| WAKE_BAND (settle, window, guard) | 74 |
| PRESET | 8 |
| HELPER, until lk has read 1 for 8 cycles | 113 |
| SETTLE, until the phase is within 10 ps | 49 |

## Cause

The wake presets the filter to pre_mid, so the helper has to carry vctl from mid-range to a lock
point at the band's edge, 0.07 to 0.15 V away. The ring runs several percent off frequency while it
does, and fb ends several hundred ps from refd before the filter's integral catches up. From there
fb creeps toward the edge of the dead zone. Each helper pulse is shortened by the dead zone, so the
creep slows as fb nears it, and lk needs fb within w of refd, only 10 ps outside the dead zone's
edge. The last 100 ps of that approach take most of the 113 cycles.

In the worst case the sampler then starts 5.8 ps from its unstable zero, half a ring period from
the lock point (model-stepped-handover-margin.md), where its gain is small, so SETTLE needs 49
cycles to bring the phase within 10 ps. The sequence itself costs 92 cycles, 368 ns, before the
helper starts.

## Fix

The wake's own steps were longer than the plan's relock budget (preset 8, band window 70): the band
check settled 6 cycles before its window, and a second 8-cycle PRESET followed it only to reset the
divider, while the filter already sat at pre_mid. The wake's band check now settles 2 cycles, and
the PRESET after it lasts one cycle, the divider's reset, before the helper starts. The RTL and the
model's copy of the algorithm changed together, and the logic bench still finds no mismatch in its
47 cases.

Rerun with `python3 -m model stepped tests/cases/blocks-CORNER.json` on 2026-12-21 at 03:26 UTC:

| corner | relock, worst | cold start, worst |
|---|---|---|
| tt | 768 ns | 7.144 us |
| ss | 972 ns | 7.224 us |
| ff | 652 ns | 7.060 us |

The relock row now holds at every corner, with 3 % to spare at ss. The helper's slow approach to the
dead zone's edge remains, and the design target of 800 ns is still missed at ss. Two further
changes would shorten it, neither made here: keep the filter's held charge through the wake, which
the specification's wake sequence does not allow as it stands (it presets the filter), and a
narrower lock window against the half ring period (model-stepped-handover-margin.md). The figures
still use the dead zone, the window and the fb offset bound of the table at the top of
model/stepped.py, which no kept bench has measured yet.
