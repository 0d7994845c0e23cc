# Loop bench: the split for CI

The whole transistor loop takes about an hour a corner (design review R9), so `bench/pll.py` runs
it only when you ask for it, and CI runs the split bench instead. This note says how the split
works, what went wrong while it was built, and what each fix was.

## What the bench runs

| stage | deck | what it gives |
|---|---|---|
| oscillator run | bench/osc.sp through bench/vcosweep.py | band, vctl estimate, f at pre_lo and pre_hi, gain code |
| fit | bench/loop.sp, pump and helper off, vctl held, 5 ns a run, two runs 12 mV apart side by side | vctl and Kvco at the lock point from the two runs' line, p0 waveform, divider delay, ck and refd timing |
| settling run | bench/settle.sp with bench/behavioural/ring.sp and divider.sp, 328 ns from the lock point | lock, step response (step.csv), hand-over state |
| transistor cycles | bench/loop.sp, ten reference periods, ring 3 ps early and 3 ps late | cycles a period, correction sign, phase walk, spurs, power, Kpd Gm |
| model comparison | model/loop.py step_response | model_error_pct |

You run the CI bench with `python3 bench/pll.py` under signoff. You run the whole 600 ns loop
with `python3 bench/pll.py --whole`, or with `PUTBACKPLL_WHOLE=1` set, which is what `make loop`
does. Both print a progress line every tenth of their long runs.

## The integrator of the fitted ring ignored its scale

What was run: the first settling run at tt, with the ring's phase integrated by
`Gpsi vss psi cur = 1e-12*(...)` into 1 pF.

What went wrong: the transient stopped at its first time point with "Timestep too small ...
trouble with node xbias.pdb", while the operating point was found.

Cause: ngspice 45 dropped the factor 1e-12 of that G source, so about 1 MA flowed into 1 pF once
the initial condition on psi was released. The operating point hid it, because .ic held psi.

Fix: a B source, `Bpsi vss psi I = 1e-12*(...)`.

## Stop and resume changed the whole deck's result

What was run: the whole deck for 3 ns, once in one piece and once in three (`stop when time > T`,
then `resume`, each piece's output sent to a file), at tt.

What went wrong: the pieced run had 941 time points against 938, ngspice reported "Too many
iterations without convergence" at the first stop, and p0 differed by up to 0.23 V. On a small
diode deck the two runs had been identical.

Fix: the bench does not interrupt ngspice. It reads the simulated time from the "Reference value"
lines that ngspice writes to its log as the transient runs, and prints a progress line each tenth.

## Where the time goes

An earlier count put about 90 s of each whole-deck run into its operating point (gmin stepping
over the flops' and holds' floating nodes). In the runs of the CI cut a whole 5 ns fit run took
34 to 62 s of wall time and 36 to 50 s of core time, operating point included. Both the settling
run and the whole deck take one time point every 3.3 ps, the largest step that the bench allows,
so the settling run takes as many time points a ns as the whole deck at about half the cost a
point. doc/notes/loop-settle-timestep.md says why the largest step stays at 3.3 ps, and
doc/notes/loop-settling-stop.md gives each stage's core time.

The fit used to run two open-loop runs 15 mV either side of the oscillator run's vctl and then
up to three more, one after the other, until one lay within 500 ppm of N x 250 MHz. It now runs
the two, 6 mV either side, side by side, and takes the lock point and Kvco from their line. Over
those 12 mV the ring's curvature moves the line by a few ppm against the hand-over's limit of
200 ppm. A third run follows only when the lock point lies outside the two. At tt the line put
the lock point at 0.37301 V and Kvco at 4.3589 GHz/V, where the three runs of the CI rehearsal
had 0.37305 V and 4.3567 GHz/V. At ss it gave 0.31470 V and 3.7555 GHz/V (0.31475 V and
3.7519 GHz/V before), and at ff 0.35594 V and 4.8168 GHz/V (0.35602 V and 4.7614 GHz/V before).
The 1.2 % in Kvco at ff is the difference between the chord over 12 mV and the slope of a
quadratic at the lock point.

## The pump needs 15 ns after its power-up

What was run: the ten transistor cycles at tt, with the pump powered up one period, then three
periods, before the first judged ck edge (the ring placed 3 ps early and 3 ps late).

What went wrong: for about 15 ns after pd_cp fell the pump drove 60 to 110 nA down, whatever the
sign of the phase. vctl fell by 0.8 mV and the ring placed late moved later still at first. With
three periods of lead the first judged period was still off by about 40 nA, and the ring placed
early overshot, so its mean correction over the ten cycles came out of the wrong sign
(+1.4 nA against -2.4 ps).

Cause: the pump's bias takes about 15 ns to settle after a power-up.

Fix: the pump runs from t = 0, as it does in lock. The sampler's four holds start at vdd/2
(.ic), so that B, which holds from t = 0 until the reference's first falling edge, pumps nothing
before its first sample. Kpd Gm for the model comes from the settling run (each period's mean
pump current against the phase, after the reference step).

Still open: started from its operating point, the pump gives about 17 nA more than in the
settling run's lock for the whole ten cycles, so the ring walks about 0.2 ps a period faster
than the correction alone would make it. Placing the pump's slow internal nodes from the
settling run's end, as vctl and c1n are placed, is the next step.

## The first transient's tail is still there at the step

What was run: the settling run at tt, 360 ns, the ring 20 ps early at the start and the reference
stepped 10 ps later at 100 ns.

What went wrong: the ring overshot to +2.6 ps at 80 ns and was still coming back at the step, so
a step response taken against the phase just before the step was 34 % off the model's. The phase
also drifted exactly 1.000 ps over the judged 32 periods, where the limit is less than 1 ps.

Cause: the filter zero (R C1 = 80 ns) leaves a slow tail of about a quarter of each transient.

Fix: the model comparison runs the model's step response twice, once for the start (the ring x0
off its settled place) and once for the reference step, and compares after the step. On the same
run this gives 10.6 % (Kpd Gm 0.224 uA/rad from the run, Kvco 3.61 GHz/V from the fit). The
settling run was then made 400 ns long, so that the tail had decayed further at the judged
periods; the tt, ss and ff runs of this note were made at 360 ns. doc/notes/loop-settling-stop.md
says how the run now starts near lock and how long it is.

## Runs at the three corners (2026-12-20, settling run 360 ns)

| corner | band | Kvco at lock (GHz/V) | settled | drift (ps) | hand-over (ppm) | Kpd Gm (uA/rad) | model error (%) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 3.61 | no | 1.000 | 0.6 | 0.224 | 10.4 |
| ss | 5 | 1.52 | yes | 0.963 | 25.0 | 0.136 | 108 |
| ff | 9 | 6.46 | yes | 0.123 | -4.8 | 0.316 | 8.0 |

At ss the loop is slow (3.3 MHz in the model at code 8), the reference step lands while the
first transient is still 9 ps off, and the ring spends most of the run outside the sampler's
linear range, where the model does not hold.
