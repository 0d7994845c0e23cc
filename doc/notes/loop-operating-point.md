# Loop decks: the operating point ran into NaN

What was run: the loop bench's oscillator runs (bench/pll.py through bench/osc.sp) at tt, ss and ff,
2026-12-20, first with plain .options method=trap.

What happened: at tt the first oscillator run stopped at its operating point ("Timestep too small;
initial timepoint: trouble with node xbias.pdb", every node NaN). With rshunt = 10 GOhm, tt ran but
ss (band 7) and ff (bands 9 and 11, one of the control-voltage runs) still failed the same way; at ff
one run failed later, at 0.57 ns, with timestep too small.

Cause: the divider, PFD and lock-detector flops have dynamic nodes and the sampler has hold
capacitors with no DC path, so the operating point is underdetermined, and the plain Newton start
of some runs stepped into a region where the BSIM-CMG evaluation gave NaN. The block designers saw
the same in their own decks (doc/notes/sspd-ff-operating-point.md, cp-switching-offset-and-ff-convergence.md,
vco-op-convergence.md).

Fix: every deck of the loop bench runs with rshunt = 1 GOhm (0.35 nA at vdd/2 onto every node:
about 0.03 ps of static phase on vctl, and a common droop of under 1 mV on the 1 fF holds over a
hold phase) and noopiter (gmin stepping from the start). A run that still fails is tried once with
rshunt = 0.5 GOhm, and the bench prints that it did. Tried on the failing decks: 1 GOhm with
noopiter ran every one of them; 0.5 GOhm alone also ran the ff one; gmin = 1e-11 and 50 gmin steps
did not help.
