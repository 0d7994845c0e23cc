# Loop bench: a longer time step in the settling run, tried and not taken

The settling run takes one time point every 3.3 ps (TMAX in bench/pll.py), 306 points a ns, since
the largest time step and not the truncation error sets its step. A longer largest step would cut
its cost in proportion, so it was tried while the settling run was cut to its budget.
The bench keeps 3.3 ps. This note says why.

## What was run

You can repeat it from the settling deck that `bench/pll.py` writes at tt (settle.sp in the run
folder, the 400 ns deck with the ring 20 ps early). Each copy changed only its `.tran` line, to a
length of 40 ns and the largest step below, and ran with one ngspice thread beside other benches.

| largest step (ps) | ended | time points a ns | core time (s) | ring edge - ck, 1st ck edge (ps) | same, 10th ck edge (ps) |
|---|---|---|---|---|---|
| 3.3 | at 40 ns | 306.4 | 126.4 | -20.03 | -0.70 |
| 4.5 | at 40 ns | 225.4 | 82.2 | -20.05 | -0.29 |
| 5.0 | at 40 ns | 203.4 | 76.7 | -20.43 | -1.41 |
| 6.6 | at 0.573 ns | - | 10.7 | - | - |
| 10 | at 0.573 ns | - | 9.1 | - | - |

The core time includes the operating point, about 10 s, as the two runs that stopped show.

## What went wrong

At 6.6 and 10 ps the transient stopped at 0.573 ns, just after the reference's first edge, with
"Timestep too small ... trouble with node xbias.pdb". ngspice still exited 0 and wrote its data up
to there. spicerun reads the message from the log and fails such a run, so the bench would have
failed rather than judge a short run.

At 4.5 and 5.0 ps the run went through, but the ring's phase against ck left that of the 3.3 ps
run by 0.4 ps (4.5 ps) and 0.7 ps (5.0 ps) within ten reference periods, and the pump's mean
current in a period by up to 3.7 nA. The ring edges read from the behavioural ring's phase and
from p0's crossings agreed within 0.03 ps in all three, so the difference is in the transistor
sampler, the pump or the reference path, not in the reading.

## Cause and decision

The sampler and the reference buffer need the short step at their edges, and the truncation
error control does not take it there by itself. A difference of 0.4 to 0.7 ps is 4 to 7 % of the
10 ps reference step, which model_match judges against a limit of 20 %, and it moves the settled
phase that places the transistor cycles. The settling run keeps its largest step of 3.3 ps.
