# offset: "timestep too small" across the ring's edges with a 10 ps step

## What was run

You ran `bench/offset.py` through the development harness at tt with mismatch in the pump only
(`--vary cp --seeds 8`), and at ff (-40 C) with every block varied. The bench then stepped at most
10 ps, with breakpoints every 4 ps over each clock edge.

## What went wrong

At tt both decks of the second pass at N = 28 stopped with "Timestep too small", at 0.43 ns (trouble
with node tap_s8a) and at 5.58 ns (xsspd_s7a.gab), on KLU and on Sparse 1.3 with both of spicerun's
option sets. At ff every deck of the first pass stopped the same way, at 2.77 ns with the trouble at
tap_n or refin_n. A copy of the ff deck with the nominal instance alone stopped at 4.17 ns. None of
these times lies near a reference or clock edge.

## Cause

The step was too coarse for the ring's edges. In the one-instance ff deck the solver held its 10 ps
step through every ring edge: p0 rose from 0.04 V to 0.48 V in one step, and the tap inverter's
output fell from 0.72 V to 0.29 V in the next. At one such edge no cut of the step converged. The
ring source sits in every instance, so its edges fall all over the period, where the clock-edge
breakpoints do not reach. Which node fails first depends on where the steps happen to fall against
an edge, so the "trouble" node names a victim, not the culprit. The exact numerical mechanism
inside the failing step was not isolated. Gear integration got through the same deck at 10 ps, but
the project runs trap.

## Fix

The bench now steps at most 5 ps (`TMAX`). The decks that failed finished with it, with 3 ps too.

| deck | 10 ps | 5 ps | 3 ps |
|---|---|---|---|
| ff, nominal instance alone, 6.07 ns | stops at 4.17 ns | 1785 points | 2519 points |
| tt, N = 28 second pass, 4 instances | stops at 0.43 ns | 1843 points, 62 s | 2570 points, 85 s |

On the tt deck the 5 ps step moved each instance's phase by at most 0.014 ps and its mean current by
at most 0.18 nA against 3 ps, about 0.03 ps of zero. The clock-edge breakpoints stay at 4 ps.

The finer step costs time. A five-instance deck has 1843 time points instead of 1301, and an
instance takes about 15.5 s a pass instead of 10.4 s.
