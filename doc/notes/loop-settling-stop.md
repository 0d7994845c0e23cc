# Loop bench: a settling run that stops once settled, tried and taken back

The settling run of `bench/pll.py` takes 400 ns at every corner (122,414 time points, about 2000 s),
two thirds of the loop bench's wall time. This note records an attempt to end it as soon as the
loop has settled, with the old 400 ns as its hard bound. It ran at tt and ss, and failed at ff in
the CI rehearsal of 2026-12-20 (started 23:18 UTC): the settling deck found no operating point
there. The bench is back to the 400 ns run, and the detector's file is no longer in the project.
The last section says what was found.

## What the attempt did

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

## Why a smaller start and an earlier step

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

## The judged window can look settled inside an overshoot

What was run: the bench's own lock test on the CI rehearsal's settling runs (step.csv), with the
32-period window ending at each reference edge.

What went wrong: the test passed at 253 to 261 ns at every corner and failed again later. The
window then held the overshoot after the step, whose first and last eight periods had about the
same mean.

Fix: the detector compares all four group means, not only the first and the last, so an
overshoot inside the window keeps it low.

## Building the stop in ngspice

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

## Runs (2026-12-20, devrun harness, PUTBACKPLL_JOBS=1)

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

## Still open: the detector can fire while the step's overshoot decays

At ss the detector ended the run at 195.7 ns, 165 ns after the step. The four group means met
while the overshoot's decline crossed the start's tail, and the phase still spread 2.64 ps over
the judged periods, against the bench's 3 ps. At tt the same spread came down to 1.16 ps at
190 ns and rose again. The early end also moved model_error_pct at ss from 10.86 % to 15.42 %
(limit 20 %), as the model settles to the judged periods' mean phase while the run has not
quite got there. A stricter verdict is the next step: eight groups of four periods, or the verdict
held for a count of reference periods before the run ends. Either changes only
bench/behavioural/settled.sp and needs a run at each corner.

## The failure at ff, and why it was taken back

Before the CI rehearsal the limit on the spread of the four group means was halved to 0.35 ps,
since the run at ss above stopped while the step's overshoot was still decaying. In that
rehearsal the settling deck at ff (-40 C) found no operating point on either of spicerun's option
sets: gmin stepping and source stepping both failed, with singular-matrix warnings in pfd and
lockdet and the trouble at xbias.pdb. Operating points of copies of that deck, run by hand in a
folder outside the project, showed the cause. Without the detector's instance the deck converged
on the first option set (rshunt 1e9). With it, it did not, and nor did it with the detector's
integrating current held at zero at time 0. The detector's lossless delay lines and behavioural
sources tip an operating point at ff that was already fragile. The start 20 ps early did not help
either (5e8 rshunt, no detector: no operating point). There was no time left in that session to
find a detector that leaves the operating point alone and to run it at every corner, so the
change was taken back whole.

A later attempt should build the stop without elements in the deck: run the settling transient in
pieces bounded by simulated time and read the raw file between them, or judge from ngspice's own
measure on psi alone.
