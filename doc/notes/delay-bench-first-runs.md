# delay: first runs of the delay bench and the acquisition run

`bench/delay.py` sums the delays that set where fb sits against refd in lock and measures the
pfd's dead zone and the lock detector's window (design review R1). `bench/delay.py --acquire` runs
the whole transistor deck at N = 28 from one ring period off. This note records what went wrong in
their first runs and what the bench measured.

## Failure 1: the window deck found no operating point

What was run: the window deck (refbuf, pfd with its helper enabled, lockdet, and fb from a copy of
divn's output stage driven by a stepped source) at tt.

What went wrong: with the stepped source low at time zero, so that fb started low, the operating
point failed with both of spicerun's option sets ("timestep too small, trouble with node refin").
The same deck with fb high at time zero converged on the first set.

Cause: not established. The pfd's and the lock detector's flops are dynamic, which may leave the
solver without a consistent start when fb and refd are both low.

Fix: the source starts high and falls 0.2 ns into the run, before the first reference edge.

## Failure 2: the first acquisition run pulled vctl to 0.11 V

What was run: `bench/delay.py --acquire --stop 14` at tt, with the helper enabled when divn's
reset is released (3 ns), as `bench/loop.sp` does by default.

What went wrong: the reference was shifted so that fb sits one ring period late. Its refd edge then
came at 2.94 ns, before the helper was enabled, and fb at 3.08 ns. The pfd saw fb with no refd and
pumped down for 3.85 ns, until the next refd. vctl fell from 0.355 V to 0.11 V within 4 ns.

Cause: the helper was enabled between refd and the fb edge it is compared with.

Fix: the bench enables the helper 0.2 ns before the first of the two edges.

The sequencer has the same hazard. It releases divn and enables the helper on one clk edge, and
refd follows clk by the replica's delay (58 ps at tt, 81 ps at ss). If en reaches the pfd's reset
later than refd, the helper misses that refd and sees the following fb alone. Check en's
clk-to-pfd delay against the replica's delay when the logic is placed.

## What the bench measured

`bench/delay.py` ran through the development harness on 2026-12-21, one ngspice run at a time.
"Committed" means the blocks of commit a1c15ec. "Working" means the spice/ files as they stood in
the checkout when the run started, while refbuf and cp were being changed for the skew trim
(refbuf.sp of 03:50 UTC and cp.sp of 03:44 or 04:15 UTC).

| corner | blocks, start (UTC) | delta N = 20, ps | delta N = 28, ps | dead zone, ps | window w, ps | margin to dead zone, ps | margin to w, ps | wall, s |
|---|---|---|---|---|---|---|---|---|
| tt | committed, 03:30 | 7.90 | 5.35 | 33.75 | 43.11 | 25.85 | 35.21 | 589 |
| tt | working, 04:20 | 9.36 | 6.81 | 33.28 | 43.23 | 23.93 | 33.87 | 619 |
| ss | working, 03:59 | 8.87 | 6.22 | 40.60 | 50.35 | 31.73 | 41.48 | 619 |
| ff | working, 04:11 | 7.41 | 5.13 | 26.40 | 34.53 | 18.99 | 27.12 | 765 |

The dead zone and the window are the narrower of their two sides. Every margin is above the 10 ps
that R1 asks for, and every delta is within its 15 ps. The dead zone at ff is 1.4 ps above R1's
least half-width of 25 ps. delta assumes that the sampler holds p0's rising crossing exactly at ck.
The offset bench puts the nominal zero within about 3 ps of ck.

The working refbuf delays ck by 237 ps at tt against 44 ps in the committed one. delta does not
depend on that delay, only on clk against ck (-2.6 ps against -0.6 ps) and on the replica.

Two runs at the same corner and blocks differ by up to 0.5 ps in the dead zone and 1.9 ps in the
window. The stepped fb lands within about 1 ps of its intended offset, and lk is read at 2 ps steps.
A one-off check at tt on the working blocks, with a largest step of 1.1 ps against the bench's
3.3 ps, moved each stage of the chain at N = 28 by at most 0.7 ps and delta by 0.05 ps. It moved
the dead zone by 0.3 ps and the window by 0.6 ps on each side, within the window's 1 ps reading.

The bench costs 10 to 13 core-minutes a corner against its budget of 10. At ff every whole-deck run
fails its operating point on spicerun's first option set and is run again on the second.

## The acquisition at N = 28 from one ring period off

`bench/delay.py --acquire` ran at tt on the committed blocks (03:34 to 04:20 UTC). The deck is
the whole transistor loop of `bench/loop.sp` with the pump held in power-down until lk has read 1 on
8 clk edges in a row behind a two-flop synchroniser, as the sequencer does (XSPICE flops in the
deck). The helper stays enabled to the end. The ring starts at the control voltage for 7 GHz, and
the reference is shifted so that p0's rising crossing sits on ck with fb one ring period late
(148 ps after refd, where the right edge gives 5.2 ps).

| time | fb minus refd |
|---|---|
| 2.9 ns, start | 148 ps |
| 31 ns | 5.8 ps |
| 58.9 ns | the sequencer powers the pump up |
| 63 ns | -38.3 ps, held by the helper at the dead zone's early edge |
| 127 ns | -32.5 ps |
| 191 ns | -4.1 ps |
| 239 ns | 6.3 ps |

| figure over the last 16 periods (175 to 239 ns) | value |
|---|---|
| right edge (fb within half a ring period of the right edge's delta) | 1 |
| ring cycles a reference period | 28 every period |
| lk read high | 16 of 16 |
| net helper charge a period | -0.0041 fC, the pfd's leakage |
| helper charge a period, magnitude | 0.13 fC, switch injection only |
| fb minus refd, mean and spread | -0.6 ps, 20.7 ps |
| p0 against ck, mean and spread | -5.2 ps, 18.2 ps |

The loop locks on the right edge. The helper takes fb from 148 ps to inside its dead zone in about
30 ns. When the pump comes up, p0 sits 39 ps from ck, well inside half a ring period (71 ps), so the
sampler pulls the right edge in. It had not settled at 240 ns. fb still moved 0.3 ps in the last
reference period, and the last 16 periods spread over 21 ps. The 240 ns closed run took 2438 s of
wall time. The start with fb one period early was not run.

## The bench with the sequencer's start and step marks

The chain runs now start as the sequencer does (delay-chain-sequencer-start.md), and the window
runs take short steps only around the edges (delay-window-ff-timestep.md). The fine passes leave
out the coarse points at their ends, since the coarse pass measured them, and run as one deck. The
oscillator search starts from bands 4 and 14. These are the bands that N = 28 and N = 20 took or
lay next to at every corner, so the search needs four or five runs in place of six or seven.

The runs below used the blocks in the checkout at 11:48 to 13:00 UTC, one ngspice run at a time
(PUTBACKPLL_JOBS = 1). "Before" is the bench of commit 4c93ba5 with the window runs at a largest
step of 1 ps, which is the only way the commit's bench ran through at ff.

| corner | bench | delta N = 20, ps | delta N = 28, ps | dead zone early, late, ps | window early, late, ps | margin to dead zone, ps | margin to window, ps |
|---|---|---|---|---|---|---|---|
| ff | before | 6.55 | 4.27 | 26.43, 28.12 | 37.30, 34.66 | 19.87 | 28.11 |
| ff | now | 7.33 | 6.80 | 26.11, 28.19 | 37.11, 34.74 | 18.78 | 27.41 |
| tt | before | 7.90 | 5.35 | 32.96, 34.88 | 45.19, 42.80 | 25.06 | 34.91 |
| tt | now | 8.02 | 6.22 | 33.65, 34.97 | 44.66, 43.24 | 25.62 | 35.21 |
| ss | before | 7.02 | 4.38 | 41.77, 40.63 | 52.50, 49.50 | 33.60 | 42.48 |
| ss | now | 6.48 | 3.89 | 41.50, 40.53 | 53.33, 50.58 | 34.05 | 44.10 |

Every r1 row is met at every corner. The dead zone's narrower side is 26.11 ps at ff, 1.1 ps above
R1's least half-width of 25 ps. The window's widest side, 53.33 ps at ss, lies well inside the
coarse pass's ±80 ps.

delta moved by up to 2.5 ps (ff, N = 28). refd is now judged with the helper enabled, on the clk
edge that releases divn, and the replica's delay is then 1.5 ps shorter at ff and 0.7 ps at tt.
divn's delay on the one fb edge judged after the release came out 1.3 ps longer at ff, N = 28,
where that edge now comes 0.26 ns after the release. The dead zone moved by at
most 0.7 ps (the early side at tt) and the window by at most 1.1 ps (the late side at ss), where lk
is read at 2 ps steps. The window runs do not depend on the chain runs except through where the
offsets land, so these shifts are the step marks' and the fine points' share. At ff the bench
with its fine passes in two decks and in one gave the same figures to the last digit.

## Cost

| corner | bench | core seconds | wall seconds | time points: chain runs | window runs |
|---|---|---|---|---|---|
| ff | before | 847 | 857 | 2 x 1524 (4.9 ns) | 196702 |
| ff | now | 542 | 543 | 2 x 3759 (9.3 ns) | 55018 |
| tt | before | 758 | 765 | 2 x 1524 | 196698 |
| tt | now | 599 | 600 | 2 x 3745 | 57127 |
| ss | before | 984 | 986 | 2 x 1524 | 196688 |
| ss | now | 463 | 463 | 2 x 3719 | 60014 |

An earlier run at ff, with the fine passes still in two decks, took 452 core-seconds. Its chain
decks and their time points were the same as the final run's, but its chain runs took 51 and
65 s against 113 and 112 s, as the machine's load changed. The core seconds carry that much
spread, and the time points do not.

The core seconds fell from 847, 758 and 984 to 542, 599 and 463, or from 43 to 27 core-minutes
for the three corners. The window runs now take 3.3 to 3.6 times fewer time points. The chain
runs take 2.5 times more, since they run 9.3 ns in place of 4.9 ns to hold div_rst two clk cycles
with the ring running, and carry step marks and the XSPICE start. A corner costs 450 to 600 core-seconds against the bench's
budget of about 200, and the three corners 27 core-minutes against 10, 2.7 times over.
