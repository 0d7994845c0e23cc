# divider: "timestep too small" at div2's tap with 25 steps a clock period

## What was run

`bench/divider.py` ran through `signoff sim` at tt, then at ff, with the largest step at a 25th of
the clock period (5.7 ps at 7 GHz). Its decks hold div2 and divn on the ring-shaped source at p0
through 100 Ohm, with fb's loads.

## What went wrong

At tt all ten runs finished. At ff three of the ten runs did not finish with spicerun's first
option set, and run r0_02 (x 1010101, div2 starting with q high) stopped with both option sets. Its
log reads "Timestep too small; time = 3.23579e-10 ... trouble with node p0". An earlier copy of a tt
deck with the step at a 15th of the period stopped the same way at 0.30 ns.

## Cause

The step was too coarse for the edges at div2's tap. In the ff run that failed, p0 fell from 0.73 V
to 0.27 V in seven steps, and the failure came as the tap's output xb began to rise, while fb fell
for the first time under the reset. Copies of that deck ran as follows.

| copy of run r0_02 at ff | result |
|---|---|
| KLU in place of Sparse 1.3 | stopped at 0.3236 ns |
| 10 fF more on p0 | stopped at 0.3236 ns |
| the pfd's fb gates left out | stopped at 0.3236 ns |
| Gear integration, same step | finished |
| trap, 50 steps a clock period | finished |

The offset bench met the same failure at its tap inverter (doc/notes/offset-timestep.md). As there,
the node that ngspice names is a victim, and the mechanism inside the failing step was not isolated.
The project runs trap, so Gear is no fix.

## Fix

The bench now steps at most a 50th of the clock period (`STEPS_PER_CYCLE`), the project's rule for
frequency. It solves with KLU, which ran the ff copy of run r0_02 1.3 times as fast as Sparse 1.3.
All ten runs then finished at tt, ss and ff with the first option set, in 197, 177 and 175
core-seconds a corner.
