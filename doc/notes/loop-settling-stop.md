# Loop bench: where the settling run stops

The settling run of `bench/pll.py` took 400 ns at every corner (122,414 time points, about
2450 s of wall time in the CI rehearsal), two thirds of the loop bench's wall time. It now
starts near lock, steps the reference at 10.5 ns and runs a fixed 328 ns, a length that the
phase-domain model shows enough at every corner. The first sections say how that length was chosen and what the
runs gave. An earlier attempt to end the run as soon as a detector in the deck found it settled
failed at ff, and the last section records it.

## The settling run now

| setting | CI rehearsal | now |
|---|---|---|
| ring at the start | 20 ps early | 3 ps early |
| vctl, the filter's C1 and the ring's f0 at the start | the fit run nearest N x 250 MHz (within 500 ppm) | the lock point on the fit's line |
| sampler holds at the start | from the operating point | vdd/2, as in the transistor cycles |
| reference step (10 ps later) | at 98.5 ns | at 10.5 ns |
| length | 400 ns | 328 ns (100,382 time points) |
| ring edges | p0's crossings of vdd/2 | the behavioural ring's phase psi (loopmeasure.phase_edges) |

The judged window (the last 32 periods), its limits and the 10 ps step are as they were. The
bench prints `settle_edge_check_ps`, the largest difference between the edges from psi and
p0's crossings, which was 0.024 to 0.036 ps in the runs below.

## The length from the model

After any disturbance the filter zero leaves a slow tail of about a quarter of it, which decays
with a time constant of about 55 ns, and the 32 judged periods need that tail small. You print
the model's drift and spread over the judged periods with

    python3 bench/pll.py --settle-table

It runs model/loop.py's step response (settle_model) for the start and the step above, with
each corner's recorded figures (REHEARSAL in bench/pll.py). Kpd Gm is the settling run's that
design review R20 records from a clean-clone CI run. Kvco and the settled phase are the README's,
from the CI rehearsal of 2026-12-21.

| corner | Kpd Gm of the settling run (R20) | Kvco of the fit | settled ring edge - ck | R and C scale |
|---|---|---|---|---|
| tt | 0.2007 uA/rad | 4.3567 GHz/V | -0.831 ps | 1.0 |
| ss | 0.1988 uA/rad | 3.7519 GHz/V | -3.518 ps | 1.2 |
| ff | 0.2429 uA/rad | 4.7614 GHz/V | -0.609 ps | 0.8 |

Each entry is the worst over Kpd Gm at 0.9, 1.0 and 1.1 times the corner's figure and the start
2 ps either side of its place. The bench takes the shortest length from which on every corner
stays within half the lock test's limits (0.5 ps of drift, 1.5 ps of spread). That is 328 ns,
set by tt. The table below is every other row of what the script prints.

| length (ns) | tt drift / spread (ps) | ss drift / spread (ps) | ff drift / spread (ps) |
|---|---|---|---|
| 240 | 1.88 / 2.31 | 1.03 / 1.27 | 2.17 / 2.83 |
| 256 | 1.62 / 2.07 | 0.94 / 1.20 | 1.50 / 2.10 |
| 272 | 1.32 / 1.73 | 0.82 / 1.07 | 0.91 / 1.40 |
| 288 | 1.03 / 1.37 | 0.70 / 0.92 | 0.47 / 0.85 |
| 304 | 0.77 / 1.05 | 0.59 / 0.78 | 0.17 / 0.45 |
| 320 | 0.56 / 0.78 | 0.49 / 0.65 | 0.02 / 0.20 |
| 328 | 0.48 / 0.66 | 0.45 / 0.59 | 0.06 / 0.13 |
| 352 | 0.27 / 0.39 | 0.34 / 0.45 | 0.13 / 0.14 |
| 400 | 0.07 / 0.11 | 0.19 / 0.25 | 0.07 / 0.09 |

The model repeats the rehearsal's 400 ns runs. For them it gives a drift of 0.457, 0.591 and
0.001 ps at tt, ss and ff, where the runs measured 0.433, 0.551 and 0.012 ps. With the new runs'
own Kpd Gm, Kvco and settled phase it gives 0.266, 0.285 and 0.029 ps, where they measured 0.287,
0.268 and 0.057 ps. tests/test_pll.py holds the first comparison within 0.05 ps and checks that
SETTLE_STOP meets the margins at every corner.

## Why the ring starts early

A late start's tail has the opposite sign to that of the reference step, so it would shorten
the run. At 3 ps late the table gave 304 ns, and runs at tt and ss with that start locked
(below). But model_match judges the ring's travel after the step, and at ss the ring settles
about 4 ps early. Started 3 ps late, it sat 7 ps late of its place and had only half the step
left to travel when the reference stepped, so the comparison lost its hold on the loop gain.

`settle_sensitivity` measures that hold. It builds a run that follows the model exactly and
judges it as model_compare does, against a model with Kpd Gm halved or doubled. A comparison
that means something reads far above the 20 % limit for both. The script prints it for the
bench's start, and the figures for the other two starts come from the same function.

| start, step, length | tt: Kpd Gm x 0.5 / x 2 | ss: x 0.5 / x 2 | ff: x 0.5 / x 2 |
|---|---|---|---|
| 20 ps early, at 98.5 ns, 400 ns (rehearsal) | 31.5 / 19.9 % | 26.0 / 26.9 % | 29.3 / 20.8 % |
| 3 ps late, at 10.5 ns, 304 ns | 22.2 / 27.8 % | 15.5 / 24.0 % | 23.2 / 27.7 % |
| 3 ps early, at 10.5 ns, 328 ns (the bench) | 40.0 / 42.5 % | 32.6 / 37.3 % | 40.6 / 41.1 % |

The early start costs 24 ns of run and makes the comparison more sensitive than the rehearsal's
at every corner.

`settle_step_peak_pct` and `settle_step_settle10_ns` were taken against the eight periods before
the step. Only three periods now come before it, and they lie in the start's transient, so the
final runs below printed 140 % and 312 ns at tt, 103 % and 40 ns at ss, and 160 % and 312 ns at
ff. The bench now takes both against the settled phase of the judged periods. settle_report,
run again on the final runs' saved settling data, then gives 120.0 % and 132 ns at tt, 110.2 %
and 84 ns at ss, and 130.2 % and 124 ns at ff. They hold the start's tail as well as the step's,
and no row reads them.

## Runs

Each corner ran under `signoff sim signoff/putbackpll.toml loop --corner C` in build/dev. The
three final runs went side by side with PUTBACKPLL_JOBS=1, so that they took three cores in all,
beside other benches on the same machine. The first cut (ring 3 ps late, 304 ns) ran at tt and ss
with the default of two jobs, while fewer other runs shared the machine. Before is the README's
loop table from the CI rehearsal.

| figure | tt before | tt first cut | tt now | ss before | ss first cut | ss now | ff before | ff now |
|---|---|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| spur at 250 MHz (dBc) | -77.38 | -74.23 | -74.24 | -78.98 | -79.76 | -79.30 | -80.76 | -81.19 |
| spur at 500 MHz (dBc) | -68.77 | -68.82 | -68.80 | -75.87 | -76.37 | -76.08 | -83.78 | -83.35 |
| power (mW) | 2.105 | 2.105 | 2.105 | 1.583 | 1.583 | 1.583 | 2.815 | 2.815 |
| model_error_pct | 4.71 | 3.08 | 3.14 | 10.86 | 2.70 | 3.62 | 2.40 | 2.85 |
| settling run: drift (ps) | 0.433 | 0.267 | 0.287 | 0.551 | 0.121 | 0.268 | 0.012 | 0.057 |
| settling run: spread (ps) | - | 0.367 | 0.405 | - | 0.160 | 0.357 | - | 0.082 |
| settling run: time points | 122414 | 93038 | 100382 | 122414 | 93038 | 100382 | 122414 | 100382 |
| hand-over (ppm) | -1.9 | -2.1 | -2.2 | 1.1 | -0.7 | -0.1 | -3.7 | -4.0 |
| Kpd Gm of the settling run (uA/rad) | - | 0.2115 | 0.2181 | - | 0.2005 | 0.2046 | - | 0.2532 |
| settling run: wall time (s) | 2488 | 746 | 943 | 2432 | 722 | 971 | 2435 | 936 |
| whole bench: wall time (s) | 3298 | 1121 | 1693 | 3123 | 1129 | 1713 | 3217 | 1785 |
| whole bench: core time, bench_cpu_s (s) | - | 1362 | 1673 | - | 1386 | 1692 | - | 1766 |

The spur at 250 MHz at tt moved from -77.38 to -74.2 dBc. The fit's line puts the lock point
0.04 mV from where the rehearsal's best fit run was, which moves the transistor cycles'
placement, and with it the correction transient that ten cycles hold. The early cycles at tt
read -74.24 dBc and the late ones -84.04 dBc.

Core time by stage (s), from the bench's `stage_*_cpu_s` lines:

| stage | ss first cut | tt now | ss now | ff now |
|---|---|---|---|---|
| oscillator run | 42 | 57 | 41 | 65 |
| fit (two runs) | 76 | 80 | 73 | 101 |
| settling run | 716 | 930 | 957 | 924 |
| ten transistor cycles, twice | 552 | 605 | 620 | 675 |
| whole bench | 1386 | 1673 | 1692 | 1766 |

The same runs cost about a quarter more core time a point in the final runs (9.5 ms a settling-run
point at ss against 7.7 ms), with more runs sharing the machine. The tt run of the first cut
printed only its total.

## Still open: the budget

The budget is 20 core-minutes (1200 s) a corner. The bench took 1673 to 1766 s in the final
runs. At the first cut's cost a point the same stages would take about 1450 s, an estimate from
the table above. That is 4 to 9.5 core-minutes a corner over. The settling run is about 55 % of it and the two transistor cycles about 37 %. With the
judged window of 32 periods (128 ns), its limits and the 10 ps step kept, the model gives no
shorter settling run with the margins above. A longer largest time step would cut the cost a
point, but it moved the phase by 0.4 to 0.7 ps (doc/notes/loop-settle-timestep.md).

## The detector in the deck, tried and taken back

The rest of this note records an attempt to end the settling run as soon as the loop had
settled, with the old 400 ns as its hard bound. It ran at tt and ss, and failed at ff in the CI
rehearsal of 2026-12-20 (started 23:18 UTC): the settling deck found no operating point there.
The bench went back to the 400 ns run, and the detector's file is no longer in the project.

### What the attempt did

| setting | before | attempt |
|---|---|---|
| ring at the start | 20 ps early | 5 ps early |
| reference step (10 ps later) | at 98.5 ns | at 30.5 ns |
| length | 400 ns | until the detector fires, at most 400 ns |

A detector in the deck (bench/behavioural/settled.sp) reads the behavioural ring's phase psi. It
averages psi over each of the last four groups of eight reference periods and compares the four
means. Once they lie within 0.7 ps of each other, and all 32 periods follow the step, its output
rises. ngspice stops the transient on a measure of that output (`.options autostop`), so the run
is never interrupted or resumed. The bench then judges `settle_settled` on the run's last 32
periods exactly as before (drift under 1 ps, spread under 3 ps, N cycles a period). The spread
of the group means bounds the drift between the first and last eight periods, so a run that the
detector ends reads about 0.7 ps of drift.

You see in the output where the run ended (`settle_stop_ns`), the detector's spread there
(`settle_detector_spread_ps`) and whether the detector or the hard bound ended it.

### Why a smaller start and an earlier step

After any disturbance the filter zero (R C1 = 80 ns) leaves a slow tail of about a quarter of
it, which decays with a time constant of about 55 ns. The 32 judged periods need that tail small,
so the run length is set by when the last disturbance comes and how large it is. The model
(model/loop.py with the CI rehearsal's Kpd Gm and Kvco) reproduces the rehearsal's settling
within 4 ns at all three corners, and it gave the run lengths below for the detector at 0.7 ps.

| start, step | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|
| 20 ps early, step at 98.5 ns | 377 | 389 | 341 |
| 10 ps early, step at 30.5 ns | 321 | 325 | 285 |
| 5 ps early, step at 30.5 ns | 309 | 305 | 281 |

The reference step now comes while the start's tail is still there. The model comparison already
carries both transients (doc/notes/loop-ci-split.md), so model_error_pct still compares like with
like. `settle_step_peak_pct` and `settle_step_settle10_ns` are taken against the eight periods
before the step, which now still move, so they no longer show the step response alone.

### The judged window can look settled inside an overshoot

What was run: the bench's own lock test on the CI rehearsal's settling runs (step.csv), with the
32-period window ending at each reference edge.

What went wrong: the test passed at 253 to 261 ns at every corner and failed again later. The
window then held the overshoot after the step, whose first and last eight periods had about the
same mean.

Fix: the detector compares all four group means, not only the first and the last, so an
overshoot inside the window keeps it low.

### Building the stop in ngspice

| what went wrong | cause | fix |
|---|---|---|
| the deck ran its transient twice | in batch mode ngspice runs a deck that holds a `.meas` once more after its control block | the settling deck quits after its write |
| the run failed when the hard bound came first | an unresolved measure prints "Error: measure ... failed", which spicerun reads as a failed run and retries | the detector's output also rises 6.6 ps before the hard bound |
| the deck did not parse | `limit` and `from` are words of ngspice's expressions | the parameters are `widest` and `after` |
| each time step cost more as the run grew | autostop evaluates the measure over the whole run at every step | the measure starts at `td`, the earliest stop |
| `stop when` was not used | it prints "simulation interrupted", which spicerun reads as a failed run | autostop ends the run instead |

The detector's integrator and delay lines are kept tiny (below 1e-7 V), so that they add no
breakpoints and no step limit: a 50 ns scratch run at tt had 306.3 time points a ns, as the
rehearsal had, and its group spread matched one computed afterwards from the saved psi within
1 fs.

### Runs (2026-12-20, devrun harness, PUTBACKPLL_JOBS=1)

Before is the CI rehearsal of 18:45 UTC (two runs side by side, other benches running), on the
same blocks. After is `python3 bench/pll.py` under the development harness.

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| settling run: ended at (ns) | 400 | 300.1 | 400 | 195.7 |
| settling run: time points | 122414 | 91857 | 122414 | 59903 |
| settling run: wall time (s) | 2095 | 1558 | 1979 | 832 |
| settling run: phase drift (ps) | 0.433 | 0.772 | 0.551 | 0.634 |
| settling run: phase spread (ps) | 0.615 | 1.055 | 0.733 | 2.638 |
| hand-over (ppm) | -1.9 | -2.0 | 1.1 | 6.2 |
| locked | 1 | 1 | 1 | 1 |
| spur at 250 MHz (dBc) | -77.38 | -78.18 | -78.98 | -78.19 |
| spur at 500 MHz (dBc) | -68.77 | -68.98 | -75.87 | -75.29 |
| power (mW) | 2.105 | 2.105 | 1.583 | 1.583 |
| model_error_pct | 4.71 | 7.12 | 10.86 | 15.42 |
| whole bench: wall time (s) | 3019 | 2646 | 2732 | 1778 |

The cost of a settling-run time point did not change (17.0 ms at tt in both runs), so the time
points give the saving: a quarter of the settling run at tt. The whole-bench times differ in
load and in the number of runs side by side, so compare them by stage.

ff was not run with the new stop.

### Still open: the detector can fire while the step's overshoot decays

At ss the detector ended the run at 195.7 ns, 165 ns after the step. The four group means met
while the overshoot's decline crossed the start's tail, and the phase still spread 2.64 ps over
the judged periods, against the bench's 3 ps. At tt the same spread came down to 1.16 ps at
190 ns and rose again. The early end also moved model_error_pct at ss from 10.86 % to 15.42 %
(limit 20 %), as the model settles to the judged periods' mean phase while the run has not
quite got there. A stricter verdict is the next step: eight groups of four periods, or the verdict
held for a count of reference periods before the run ends. Either changes only
bench/behavioural/settled.sp and needs a run at each corner.

### The failure at ff, and why it was taken back

Before the CI rehearsal the limit on the spread of the four group means was halved to 0.35 ps,
since the run at ss above stopped while the step's overshoot was still decaying. In that
rehearsal the settling deck at ff (-40 C) found no operating point on either of spicerun's option
sets: gmin stepping and source stepping both failed, with singular-matrix warnings in pfd and
lockdet and the trouble at xbias.pdb. Operating points of copies of that deck, run by hand in a
folder outside the project, showed the cause. Without the detector's instance the deck converged
on the first option set (rshunt 1e9). With it, it did not, and nor did it with the detector's
integrating current held at zero at time 0. The detector's lossless delay lines and behavioural
sources tip an operating point at ff that was already fragile. The start 20 ps early did not help
either (5e8 rshunt, no detector: no operating point). There was no time left then to
find a detector that leaves the operating point alone and to run it at every corner, so the
change was taken back whole.

A later attempt should build the stop without elements in the deck: run the settling transient in
pieces bounded by simulated time and read the raw file between them, or judge from ngspice's own
measure on psi alone.
