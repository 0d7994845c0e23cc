# delay: the chain runs started in the sequencer's order

Design reviews R19 and R24 ask that divn be flushed with its clock running and that the helper be
enabled before divn's release. The chain runs of `bench/delay.py` used to drive div_rst and pfd_en
from PWL sources, with the release at a fixed 3 ns and the helper off. They now drive both as the
sequencer does. This note records how the first clk-driven start failed and how it was fixed.

## What the chain deck drives now

| signal | before | now |
|---|---|---|
| div_rst | PWL, high until 3 ns | high from time zero with the ring running, falls after the third clk edge (8.2 ns) |
| pfd_en | 0 V, the helper off | rises after the second clk edge, one clk cycle (4.0 ns) before the release |
| their source | ideal sources on the nets | three XSPICE flops clocked by clk through an adc_bridge, a dac_bridge, and two kit inverters for each signal |
| logic delay | none | 30 ps flop delay (LOGIC_DELAY); each output reaches mid-rail 46 to 55 ps after its clk edge |
| judged refd edge | the one at 4.1 ns, helper off | the release's, helper on, as in acquisition and settling |
| run length | 4.9 ns | 9.3 ns |

The bench measures the order from the deck itself (start_order). A run fails if pfd_en does not
rise once and div_rst fall once, if they are not on consecutive clk edges, if either output comes
200 ps or more after its edge, or if the release comes before two reference periods. It prints the
release time, the helper's lead and both delays for each N.

Judging refd with the helper enabled moved the replica's delay. At ff it is 41.7 ps against 43.2 ps
with the helper off, at tt 56.8 ps against 57.5 ps. The changes in delta, up to 2.5 ps, are in
delay-bench-first-runs.md.

## Failure: the clk-driven start stopped at ff at the first clk edge

What was run: the earlier chain deck with XSPICE flops driving div_rst and pfd_en straight from a
dac_bridge, at ff, N = 20, then copies of it run to 0.2 ns with one change each.

What went wrong: the run stopped at 0.16 ns ("timestep too small", cause unrecorded), just after
the first clk edge, which at ff follows refin's edge within 10 ps.

| copy at ff | result |
|---|---|
| as it was | stops at 0.16155 ns |
| XSPICE devices taken out, PWL sources on div_rst and pfd_en | runs to 0.2 ns |
| the same, with trtol = 1 | stops at 0.16155 ns (trouble with node xpll.xbias.pdb) |
| XSPICE devices kept, `.options xtrtol=7` | runs to 0.2 ns |

Cause: ngspice sets trtol to 1 in any deck that holds A devices (its log says "Reducing trtol to 1
for xspice 'A' devices"). The analogue deck alone stops at the same instant with trtol = 1. The
bridges were not the cause.

Fix: the chain deck sets `.options xtrtol=7`, which keeps the trtol of every other run of the bench.

## Failure: with trtol restored, the run stopped at the second clk edge

What was run: the new chain deck (flops, dac_bridge into kit inverters, xtrtol = 7) at ff, N = 20,
and copies of it run to 4.4 ns.

What went wrong: the run stopped at 4.16 ns, again just after a clk edge, with both option sets.
This is the edge on which the second flop changes and the dac_bridge raises pfd_en 30 ps later.
pfd_en had not moved yet.

| copy at ff, to 4.4 ns | result |
|---|---|
| the start's flops taken out, the clk bridge kept | runs through, 1367 time points |
| flops kept, lo carrying breakpoints 4 ps apart from 25 ps before each reference edge to 400 ps after it | runs through, 2414 time points |

Cause: not fully found. As in the window runs, the largest step (3.3 ps here) is too long for the
reference's edges at ff, and a step that ends just after the clk edge leaves a state from which no
step converges. Why the flops' pending event makes this happen was not established.

Fix: the chain deck's lo source carries breakpoints 4 ps apart from 25 ps before each rising
reference edge to 300 ps after it (CHAIN_MARK_TAIL). That span covers clk, the logic delay and
the inverters at every corner. The falling edges carry none, because no output of the start
changes there. The whole chain runs then ran at ff, tt and ss at both N.

## Left open

The acquisition deck (`make acquire`) still drives div_rst and pfd_en from PWL sources. With the
release on a clk edge, fb's first edge against refd is set by the flush and divn's latency, not by
the reference's delay. placement() must then choose the reference delay from an open-loop run that
starts the same way. It was not changed, since it cannot be checked without running it.
