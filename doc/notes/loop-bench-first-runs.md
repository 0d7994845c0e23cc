# Loop bench: what the first closed-loop runs at ss showed

Runs: bench/pll.py at tt, ss and ff (the loop bench, with the corner's header and cells as signoff
hands them), 2026-12-20, before the two fixes below: pump code 8 at every corner, pfd_en high
from t = 0.

tt locked (24 ring cycles every period, 0.05 ps of drift over the last 32 periods). ss did not:
vctl, started at 0.393 V, stood at 0.471 V 7 ns later; the loop slipped cycles at first, pulled
back in by about 90 ns, and was still settling at the end (4.3 ps of drift over the last 32 periods,
the output 45 ppm off 6 GHz), so `locked` read 0.

Causes:
1. pfd_en was high from t = 0 while divn was held in reset until 3 ns: refd ran and fb did not, so
   the helper pumped up for the first nanoseconds and threw vctl 80 mV off. The sequencer enables
   the helper on the clk edge that releases divn (architecture, acquire step); the deck did not.
   Fix: pfd_en rises with divn's release in bench/loop.sp.
2. With the pump at code 8 the ss loop gain is a third of the budget's (Kvco 1.54 GHz/V in the
   band it locks in, Kpd 0.21 V/rad, Gm 0.84 uS: doc/notes/loop-gain-spread.md), so its bandwidth
   is near the filter zero and a 10 ps step had not settled 350 ns later. The product runs with the
   code that the gain trim sets, and the trim is stage 2. A stand-in for it in the bench (a code
   from the oscillator run's ring gain) was tried and taken out again (below); the bench runs at
   the nominal code 8 until the trim exists, and the ss row stays pending.

Also: the first cycle count (ring edges between two ck rising edges) could read 23 and 25 when a
ring edge sat on ck, which it does in lock (the ring edge is within 1 ps of ck); the count now uses
windows half a ring period early.

## The rerun with both fixes (attempt 2 at ss), and a bench bug it exposed

Run: the CI rehearsal of 2026-12-20 (.ci/run on a clean clone, `make test`), loop bench at tt, ss
and ff with pfd_en rising at divn's release and the stand-in gain code.

A bug in bench/pll.py: the loop that prints the oscillator run's bands reused the name of the gain
code, so the closed loop ran with the last band number listed instead of the code the bench
printed: codes 11 at tt, 7 at ss and 11 at ff (the decks' gg parameters show it), while the log
said 3, 15 and 0. Found by comparing a deck rebuilt from the fixed script with the rehearsal's;
fixed (the listing uses its own name). With no time left for another 65-minute
run of the corrected stand-in at every corner, the stand-in was taken out: the bench runs at the
nominal code 8, the architecture's Gm, until the gain trim of stage 2 sets the code.

What that run showed: tt and ff locked (phase drift over the last 32 periods 0.12 ps and 0.03 ps,
at loop gains of about 1.5 and 4.5 of the budget's). ss, at code 7 (about 0.31 of the budget's
gain), read `locked = 0`: every period held 24 ring cycles and the start no longer threw vctl off
(the ring edge moved from -25.7 ps to -0.2 ps by 430 ns), but after the 10 ps step the phase kept
moving, from -0.2 ps at 430 ns to -3.0 ps at 590 ns (2.07 ps of drift over the judged 128 ns,
output 22 ppm off 6 GHz), while the pump's average current fell from 21 nA to 7 nA: the loop's
slow mode was still decaying. At that gain the crossover is near 2.5 MHz (the loop budget's L(s)
at 0.33 of its gain gives 2.6 MHz, phase margin 48 degrees) against the filter zero at 1.4 MHz
(R and C at +20 %), and the tail after the step outlasts the 350 ns that the bench allows. The
helper also leaks 3.0 nA onto vctl at ss with en = 1 (the pfd's note gives 1.2 to 2.5 nA with
en = 0).

Cause, as far as these runs show: too little loop gain at ss (ring gain and sampled slope both low
there, doc/notes/loop-gain-spread.md). At code 8 the ss gain is 0.33 of the budget's; even the top
code 15 gives only about 0.52. The behavioural core loop with the ss spread of R and C (make
behavioural CORNER=ss, rerun by hand with the behavioural pump's Gm scaled) drifts 1.35 ps at 0.33 and 0.84 ps at 0.52 of the
gain over the same judged window, against 1.37 ps at 0.31 where the transistors drifted 2.07 ps.
Fix not made yet: it needs the vco's gain and the sampler's slope to spread less over corners
(stage 2, with the model), not a longer run or a looser settling limit. The row stays pending.
