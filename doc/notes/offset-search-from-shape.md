# offset: the zero search misread wide brackets and cost two runs a seed

The offset bench (`bench/offset.py`) finds, for each seed, N and held level, the ring phase at which
the pump's mean current into the held node is zero. This note records why its search changed, how
the new one works, and the checks behind it.

## What went wrong

The search that the bench used until now put every instance on the nominal ck, then 1.3 times past
the zero that the nominal slope predicted, and read the zero by linear interpolation between the
two phases that bracketed it. Most seeds took two runs at each N and some three, so 20 seeds at two
N took about 100 instance runs. Its run at tt on the committed blocks (below) took 1033 core-seconds
against the aim of 720 a corner.

The interpolation was also wrong wherever the bracket was wide. The current against phase is far
from a line. In the first version's shape deck (below) at tt and N = 20, the nominal's current
rises by 2.9 nA/ps at -24 ps, 8.8 nA/ps at -11 ps, 7.0 nA/ps at 0, 5.4 nA/ps at +13 ps and
2.8 nA/ps at +24 ps, and it tops out near a fifth of a ring period. A line between two phases 20
or 30 ps apart lands well past the zero. The table below compares each seed's zero with the
current that a run placed on the new zero reads there (the check, below).

## Fix

The bench now learns the shape of the curve once and places each seed close to its zero.

1. The nominal instance runs at eight phases, -0.16, -0.09, -0.05, -0.02, 0.01, 0.04, 0.09 and
   0.15 of a ring period, beside the static decks. A monotone cubic through its currents is the
   shape, and its zero is the nominal's zero.
2. The static decks now also give each seed's pump Gm at vdd/2 (20 mV held difference of each sign
   on A's pair and on B's). A seed's first phase is where the shape, scaled by its Gm over the
   nominal's, meets the offset that its pump has in the static deck.
3. From one point, the zero is where the shape, scaled by that Gm ratio and shifted through the
   point, crosses zero. It is taken when every level's zero lies within 0.01 of a ring period of
   the point (2 ps at N = 20, 1.4 ps at N = 28).
4. Otherwise the next pass measures at that zero. From two points, the shape is scaled and shifted
   through both, and the zero is taken within 0.015 of a ring period (3 ps, 2.1 ps).
5. At N = 28 the first phase also takes half of the seed's miss at N = 20, and the instance's ck
   offset from N = 20. In the first version's check run at tt, the miss at N = 28 was about half
   the miss at N = 20 for most seeds.
6. A seed whose estimate leaves the shape, or that has not settled in four passes, goes on with
   the widening search as before. A seed with no zero within 0.45 of a ring period fails as
   before, with the same message. The bench now goes on with the other seeds, prints every seed's
   zeros (`n20_s3_vmid_ps` and so on) and how many seeds have none (`n20_seeds_without_zero`),
   and then exits non-zero with no `spe3s_ps`.

`python3 bench/offset.py --check` runs every seed once more with its phase on its zero at vdd/2
after the search, and prints the current there over the shape's slope as the error of that zero.
It prints the core time of the search alone first (`search_cpu_s`).

## Check

The check ran at tt on the committed blocks (`--check`, all 20 seeds). A run placed on the new
zero should read no current. From the current it did read, the zero sits within 0.30 ps of the
true one for every seed, and within 0.14 ps for 37 of 38. The largest, seed 5 at N = 20 at
0.30 ps, was taken from one point on the curve's steepest bend. The full search's zero, from the
run before this change on the same blocks, differs from the true one by up to 1.79 ps at N = 20
and 6.93 ps at N = 28 at vdd/2. Where the full search bracketed the zero within a few picoseconds
(seeds 1, 3, 4, 7, 13, 14, 17 and 20 at N = 20), the two agree within 0.11 ps.

Zeros at vdd/2 in ps. The true zero is the new zero less the current read there over the slope.

| N | seed | runs | full search | new | true | full search less true | new less true |
|---|---|---|---|---|---|---|---|
| 20 | 1 | 2 | 0.74 | 0.72 | 0.72 | +0.02 | +0.00 |
| 20 | 2 | 1 | 10.51 | 10.26 | 10.34 | +0.17 | -0.08 |
| 20 | 3 | 1 | 7.71 | 7.63 | 7.64 | +0.07 | -0.01 |
| 20 | 4 | 1 | 2.80 | 2.72 | 2.72 | +0.08 | +0.00 |
| 20 | 5 | 1 | -13.80 | -11.79 | -12.09 | -1.71 | +0.30 |
| 20 | 6 | 2 | 14.53 | 14.00 | 13.98 | +0.55 | +0.02 |
| 20 | 7 | 2 | -1.25 | -1.25 | -1.26 | +0.01 | +0.01 |
| 20 | 8 | 1 | -5.46 | -5.81 | -5.82 | +0.36 | +0.01 |
| 20 | 9 | 1 | 3.78 | 3.31 | 3.31 | +0.47 | +0.00 |
| 20 | 11 | 1 | -12.38 | -11.73 | -11.74 | -0.64 | +0.01 |
| 20 | 12 | 1 | -2.18 | -2.53 | -2.40 | +0.22 | -0.13 |
| 20 | 13 | 2 | 24.40 | 24.32 | 24.30 | +0.10 | +0.02 |
| 20 | 14 | 1 | -0.99 | -1.10 | -1.05 | +0.06 | -0.05 |
| 20 | 15 | 2 | 6.69 | 6.01 | 6.01 | +0.68 | -0.00 |
| 20 | 16 | 1 | 18.46 | 16.78 | 16.80 | +1.66 | -0.02 |
| 20 | 17 | 1 | 13.68 | 13.63 | 13.62 | +0.06 | +0.01 |
| 20 | 18 | 1 | 16.17 | 14.42 | 14.38 | +1.79 | +0.04 |
| 20 | 19 | 1 | -7.19 | -7.95 | -7.97 | +0.78 | +0.02 |
| 20 | 20 | 2 | -5.47 | -5.56 | -5.55 | +0.08 | -0.01 |
| 28 | 1 | 1 | -4.75 | -5.09 | -5.14 | +0.39 | +0.05 |
| 28 | 2 | 2 | 4.21 | 4.10 | 4.10 | +0.11 | -0.00 |
| 28 | 3 | 1 | 3.82 | 3.71 | 3.73 | +0.09 | -0.02 |
| 28 | 4 | 1 | -0.53 | -0.55 | -0.55 | +0.02 | -0.01 |
| 28 | 5 | 1 | -13.52 | -9.87 | -9.86 | -3.66 | -0.01 |
| 28 | 6 | 2 | 7.24 | 6.64 | 6.64 | +0.60 | -0.00 |
| 28 | 7 | 1 | 3.32 | 3.02 | 2.96 | +0.36 | +0.06 |
| 28 | 8 | 1 | -4.28 | -4.60 | -4.60 | +0.32 | +0.00 |
| 28 | 9 | 1 | -1.59 | -1.66 | -1.74 | +0.15 | +0.08 |
| 28 | 11 | 1 | -8.53 | -8.39 | -8.39 | -0.14 | +0.00 |
| 28 | 12 | 1 | -2.84 | -3.24 | -3.38 | +0.54 | +0.14 |
| 28 | 13 | 2 | 12.60 | 12.50 | 12.53 | +0.07 | -0.03 |
| 28 | 14 | 2 | -0.11 | -0.14 | -0.14 | +0.03 | +0.00 |
| 28 | 15 | 1 | 6.19 | 5.16 | 5.18 | +1.01 | -0.02 |
| 28 | 16 | 2 | 19.02 | 16.10 | 16.07 | +2.95 | +0.03 |
| 28 | 17 | 1 | 6.86 | 6.77 | 6.77 | +0.09 | +0.00 |
| 28 | 18 | 1 | 25.07 | 18.20 | 18.14 | +6.93 | +0.06 |
| 28 | 19 | 1 | -5.71 | -6.46 | -6.46 | +0.75 | -0.00 |
| 28 | 20 | 2 | -3.71 | -3.76 | -3.75 | +0.04 | -0.00 |

Seed 10 has no zero at either N in both searches. The full search read -17.3 nA at best, at
36.4 ps (N = 20), and the new one -17.5 nA at 35.1 ps. The nominal's zero moved from -0.85 to
-0.87 ps at N = 20 and from -1.06 to -1.11 ps at N = 28.

The check runs at vdd/2 only. The other two levels are the same curve shifted by the pump's static
change and the leakage, so their zeros come from the same points, at a distance of up to 1.5 ps
more. Where the full search's bracket was wide they moved most. Seed 13 at N = 20 and
vdd - 0.18 V moved from 36.28 to 26.92 ps, since the full search drew its line across the top of
the curve.

## Cost

A first version took one point with a scale of 1 and placed N = 28 from the static decks alone. In
its run at tt (`--check`), its one-point zeros missed by 20 to 30 % of the distance from the point,
since a seed's curve is scaled by its pump's Gm. The scale fitted from two points spread from 0.70
to 1.38 of the nominal's over 11 seeds at N = 20, and a static deck of those pumps gave Gm ratios
within about 8 % rms of it. In the same run the miss of the first phase at N = 28 was about half
the miss at N = 20 for most seeds. With both, 13 seeds at each N need one run.

| run at tt, committed blocks | instance runs at N = 20 / 28 | core-seconds | wall seconds |
|---|---|---|---|
| full search (before) | 50 / 49 | 1033 | 605 |
| new search, its part of the --check run | 39 / 39 | 931 | 673 |
| new search, `signoff sim ... offset --corner tt` | 39 / 39 | 875 | 634 |
| new search, `signoff sim ... offset --corner ss` | 54 / 50 | 1378 | 914 |
| new search, `signoff sim ... offset --corner ff` | 34 / 42 | 1368 | 875 |

At ss the three levels' zeros of a seed lie 1.6 to 4.5 ps apart, against mostly 1.5 to 2.6 ps at tt,
so one point is seldom within 2 ps of all three. There 15 seeds at N = 20 and 13 at N = 28 took a
second point. Seeds 10 and 13 have no zero at ss at either N, as in the full search, and take five
or six runs each. At ff every seed has a zero at N = 20, and seed 10 has none at N = 28, as in the
full search. The runs of ss and ff before this change were not repeated on these blocks.

The three corners took 3621 core-seconds, about 60 core-minutes against the 45 that the offset
bench may spend on all three with the refin duty cases still to come. The aim of 12 core-minutes a
corner is not met.

Each count holds the nominal's runs (8 shape runs now, 2 or 3 before) and seed 10's widening
search, six runs at each N. The machine carried other simulations during all of these runs, and
how much that slowed each ngspice run was not measured.
