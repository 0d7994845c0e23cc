# Model bench: a corner took 21.6 core-minutes against a budget of 15

## What was run

The model bench (bench/model.py) at tt, 25 C, through the development harness with
PUTBACKPLL_JOBS=1, once as committed and once with the changes below, on 2026-12-20 at 21:02 and
21:28 UTC. Both runs had the same blocks in spice/ and the same gm_per_code and characteristic in
bench/pump.py and bench/sampler.py. The committed bench used 1293 s of CPU, and the changed one
961 s, which it now prints as bench_cpu_s.

## Where the time goes

The committed bench printed no stage times, so its column is the wall time between its progress
lines, on a machine whose wall time ran within 3 % of its CPU time. The changed bench prints the
wall and CPU time of each stage as progress lines.

| stage | committed: runs, time points | committed, s | changed: runs, time points | changed, s CPU |
|---|---|---|---|---|
| filter admittance | none | none | 1 .ac run | 1 |
| oscillator: band search, presets, local Kvco | 32, 38464 | 595 | 32, 24800 | 440 |
| pump Gm of 16 codes (pump.gm_per_code) | 2, 3056 | 283 | 2, 3056 | 230 |
| noise of sampler and pump | 3 short runs | 1 | 3 short runs | 1 |
| ring impulse sensitivity | 1, 17295 | 221 | 1, 12837 | 152 |
| ring devices' noise | 12 .noise runs | 9 | 12 .noise runs | 7 |
| sampler characteristic at N = 20, 24, 28 | 6, 7125 | 216 | 6, 5513 | 128 |
| model | none | 2 | none | 2 |

The machine was shared, and the same work took different CPU time from run to run: the pump's two
decks took 230 s and 255 s of CPU in two runs of the changed bench at tt, 25 C (21:28 and 21:44
UTC). The time points are the steadier measure of what a change saves.

An oscillator run costs about 3.4 s to read the deck and find its operating point, then about
13 ms a time point. At vcosweep's largest step of 1.6 ps a 1.9 ns run has 1202 points.

## What was changed

| change | saves at tt | effect on the figures |
|---|---|---|
| oscillator runs at a largest step of 2.5 ps (775 points), 50 steps a cycle up to 8 GHz; a faster point runs again at 1.6 ps | 36 % of the oscillator's points, about 155 s | the 22 points run at the same band and control voltage in both runs read 2.6e-4 to 9.2e-4 lower; Kvco 0.09 to 0.38 % lower |
| impulse sensitivity kicks 5 ring cycles apart rather than 7 (3 to settle, 2 to fit): 18.8 ns rather than 25.5 ns | 26 % of its points, about 69 s | ring jitter 0.6 % lower at N = 20 to 26 |
| B's hold read at N = 24 only, as the sampler bench does | 23 % of the sampler's points, about 88 s | B's Kpd lay within 1.0 % of A's at all three N in the committed run, inside the spread that the offset limit gives A's slope, so the Kpd ends move by 0.05 % or less |

The kicks still walk once through the cycle, 20 of them, the least that the plan allows. They
walk with the ring's own period, so the two runs sample the impulse sensitivity at different
phases (each run's blocks.json lists them). The bench now also measures the filter from the
netlist (model-filter-from-netlist.md), and C1 and C2 come out 0.2 % and 0.4 % above their design
values, which moves the figures below by 0.03 % or less.

## Result at tt

| figure | committed | changed |
|---|---|---|
| bw_min_mhz | 8.740 | 8.709 |
| bw_max_mhz | 11.251 | 11.211 |
| pm_min_deg | 61.09 | 61.07 |
| jitter_ps | 2.324 | 2.311 |
| CPU, s | 1293 | 961 |
| wall, s | 1329 | 973 |

The corner's worst figures move by 0.4 % or less. At single ratios the trim replay moves more,
because the lower Kvco puts a few seeded count differences on the other side of a table step:
the most frequent code at N = 28 is 6 rather than 5, and the least code at N = 22 is 8 rather than
7, which moves bw_min_n22_mhz from 8.81 to 9.72 MHz.

## What was tried and not kept

Holding several points in one oscillator run, to pay for the operating point once, was run at tt
at 22:01 UTC. It saved little in the band search, where the first bands had to run at 1.6 ps
because nothing yet bounded their frequency. In the presets run a step from band 6 at 0.49 V to
band 9 at 0.21 V, which flips all four band bits, was not settled after 1.0 ns (5.292 GHz, then
5.287 GHz), so its points ran again one at a time, and the oscillator stage took 565 s of CPU
against 440 s.

## What is left

The bench is still about 1 core-minute over its budget. The pump's Gm (bench/pump.py, 230 s) is now
a quarter of it. The sampler's oscillator run at N = 24 repeats the operating point of the ring's
impulse sensitivity run.

## The impulse sensitivity run's step, made finer afterwards

A jitter figure needs at least 200 time steps a ring cycle, and the impulse sensitivity run stepped
1.5 ps, about 110 a 6 GHz cycle. Its largest step is now a two-hundredth of the ring period at the
lock point (0.83 ps at 6 GHz), which about doubles that run's time points. This came after the runs
above, and its first runs are those of the CI rehearsal that followed, whose bench_cpu_s says what
the bench now costs.
