# vco: large starving mirrors broke the operating point and settled too slowly

What was run: bench/vcosweep.py oscillator runs (the loads in use) at ff, -40 C, on candidates
with slvt headers of 1600 fins a stage fed from a 16-fin diode and footers of 400 fins from a
4-fin diode (mirror ratio 100), 2026-12-20; then the same runs and the vco bench's chord runs on
later candidates.

What went wrong:
- The transient operating point failed at some band and vctl points ("Transient op failed,
  timestep too small", trouble at a node of the bias block), with both of spicerun's option sets.
  Candidates with 512 or 1024-fin headers converged at the same points.
- With the mirror ratio at 100, the oscillator runs at ff failed the sweep's settling check
  ("not settled at 1.000 ns": the two halves of the window differed by about 3e-4).

Cause: the second failure is the time constant of the bias nodes. The diodes carry only about
1 % of the stage current, so their conductance is small against the gate capacitance of the
headers and footers, and vbp and vbn take more than a nanosecond to reach the periodic operating
point that the running ring's coupling sets. The first failure was not isolated to one element
(as in vco-op-convergence.md); it went with the size of the headers against their diode.

Fix: mirror ratio 12.5 instead of 100 (header diode 160 fins, footer diode 32 fins, 1:1 copy
between them), headers of 2048 fins and footers of 400 fins. A ratio of 25 converged and settled
at ff but still failed the vco bench's settling check at ss at the foot of the range (0.20 V), so
the diodes now carry eight times the first candidate's share of the current, which costs a few
tenths of a milliwatt.
