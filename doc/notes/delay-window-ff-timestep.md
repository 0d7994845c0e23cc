# delay: the window run stopped at ff with 'timestep too small'

What was run: the delay bench at ff (0.735 V, -40 C), and copies of its coarse window deck
(refbuf, pfd with its helper enabled, lockdet, fb from a stepped copy of divn's output stage) run
alone in ngspice, each changed in one thing.

What went wrong: the coarse window run found no operating point with the first option set
(rshunt = 1 GOhm) and stopped at 26.56 ns with the second ("timestep too small", trouble with node
refin). That instant is the end of a falling reference edge. The last accepted step was 2.1 ps
long, and within it ckb rose by 0.28 V and refbuf's dummy clk stage fell by 0.75 V. After that
step no step converged, down to 4e-24 s.

| copy of the coarse deck at ff | result |
|---|---|
| as the bench wrote it, largest step 3.3 ps | stops at 26.56 ns (refin) |
| 100 Newton iterations a step (itl4) | stops at 26.56 ns (refin) |
| trtol = 1 in place of 7 | the same steps, stops at 26.56 ns |
| gear in place of trap | stops at 2.56 ns, the first falling reference edge (refin) |
| 1.5 fF or 0.7 fF on ck and ckb, or 2 fF or 20 fF on refin | runs past 26.56 ns; the 0.7 fF and 20 fF copies stop at 36.60 ns (ven#branch) |
| trap damped (xmu = 0.4) | runs to the end (78.5 ns), but stops at 36.60 ns with 20 fF on refin |
| largest step 2 ps | runs to 28 ns, 2.3 times the time |
| largest step 1 ps | runs to the end (78.5 ns) in 244 s |
| refbuf, bias and the reference source alone | runs to the end |

Cause: trtol did not change a single step, so the transistors give the step control no
truncation error here. Without a ring in the deck, the step grows to its largest value between the
reference edges and stays there through edges that take a few picoseconds at ff and -40 C. Some of
those steps end in a state from which Newton does not converge at any step. The 36.60 ns stop is
the same in kind: the replica's x0r rose by 0.73 V within three 3.3 ps steps. The pfd's own
bench met the same failure (doc/notes/pfd-sim-timestep.md) and runs at a largest step of 1 ps.
Small changes to the deck also moved the operating point in or out of convergence at ff. Adding
gate loads on ck and ckb, a 1 Ohm source, or a source held 1 mV above ground each lost it.

Fix, first form: the window runs took a largest step of 1 ps (WINDOW_TMAX), as the pfd's bench
does. The chain and oscillator runs kept 3.3 ps, since the ring's edges keep their steps short.
The whole bench ran through at ff this way (see delay-bench-first-runs.md), but at 847 core-seconds,
of which the three window runs took 709.

## Fine steps only around the edges

What was run: copies of the coarse window deck at ff with four offsets (-80, 80, -40, 40 ps,
6.6 reference periods), each with one change against the 1 ps step.

A deck without a ring is idle for most of a reference period. In the 1 ps copy, a node moved faster than
0.2 mV/ps only from each reference edge to 0.27 to 0.47 ns after it, about 18 % of the run. The 1 ps step still put 70 % of the run's 26664 time points in the idle
parts.

ngspice has no largest step that changes with time. A PWL source, however, sets a breakpoint at
each of its points, and after each breakpoint ngspice cuts the step to a tenth of the gap to the
next one and lets it at most double from there. Points 4 ps apart therefore give steps of 0.4,
0.8, 1.6 and 1.2 ps, and the run continues in one piece.

| copy of the coarse deck at ff, 4 offsets | result | time points | offsets, ps | helper charge at -26 ps, fC |
|---|---|---|---|---|
| largest step 1 ps | runs through, 90 s | 26664 | -66.34, 93.66, -26.32, 53.66 | -0.0151 |
| largest step 20 ps, chgtol 1e-17 | stops at 2.54 ns (refin) | | | |
| 20 ps, a separate source and resistor carrying breakpoints | no operating point (NaN) | | | |
| 20 ps, lo carrying breakpoints 3 ps apart | runs through, 64 s | 12843 | -66.22, 93.78, -26.24, 53.75 | -0.0119 |
| 20 ps, lo carrying breakpoints 4 ps apart | runs through, 45 s | 10077 | -66.39, 93.64, -26.33, 53.63 | -0.0204 |
| 20 ps, lo carrying breakpoints 6 ps apart | runs through, 56 s | 7144 | -67.19, 92.74, -27.07, 52.81 | -0.0695 |

In these copies the breakpoints run from 25 ps before each reference edge to 0.55 ns after it.
Before the start was marked as well, the 3 ps copy stopped at 0.22 ns, just after fb's first fall.
The extra source and resistor changed the operating point, as the gate loads did above. The
breakpoints therefore sit on the existing 0 V source lo, whose value does not change.

At 4 ps the offsets are within 0.05 ps and the charge near the dead-zone edge within 0.006 fC of
the 1 ps run, against a dead-zone threshold of 0.06 fC. At 6 ps the offsets moved by 0.8 ps and the
charge at -26 ps crossed the threshold, so 6 ps is too coarse.

Fix: lo carries breakpoints 4 ps apart (MARK_STEP). They cover the start, fb's first fall, and
each reference edge from 25 ps before it (MARK_BEFORE) to 400 ps after the refd or fb edge it
brings (MARK_TAIL, from the expected refd and that cycle's offset). Between them the largest step
is 20 ps (WINDOW_TMAX). The chain decks carry the same marks after each rising reference edge (see
delay-chain-sequencer-start.md). The results of the whole bench are in delay-bench-first-runs.md.

Each window run still first fails its operating point on spicerun's first option set (about 9 s
at ff) and is rerun on the second.
