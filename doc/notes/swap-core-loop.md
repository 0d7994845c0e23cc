# Swapping the transistor blocks into the behavioural core loop (N = 24, tt)

Runs: `python3 bench/behavioural/run.py --corner tt --band 8 --swap LIST --vctl V` (the core loop of
bias, refbuf, sspd, cp, lf and vco, plus div2's input load), 2026-12-20, one run a swap set, each
600 ns with the reference stepped 10 ps later at 250 ns. The blocks were taken in this order,
each run adding one more transistor block to the last.

| swapped in (transistor) | locked | ring edge - ck (ps) | drift / spread over the last 32 periods (ps) | step peak | wall time |
|---|---|---|---|---|---|
| none | 1 | -9.32 | 0.18 / 0.26 | 117.6 % | 5 s |
| refbuf | 1 | +9.70 | 0.18 / 0.25 | 113.6 % | 106 s |
| refbuf, sspd | 0 | +1.29 | 1.01 / 1.30 | 97.7 % | 267 s |
| refbuf, sspd, bias, cp | 1 | -1.18 | 0.75 / 0.99 | 109.0 % | 661 s |
| refbuf, sspd, bias, cp, lf | 1 | -0.69 | 0.77 / 1.01 | 108.3 % | 831 s |
| refbuf, sspd, bias, cp, lf, vco (and div2's tap) | 1 | -0.80 | 0.14 / 0.19 | 114.9 % | 1926 s |

What broke on the way, its cause and its fix:

1. The first swap runs were given vctl = 0.3397 V (the transistor ring's 6 GHz point) while the
   behavioural ring still ran at 6 GHz only at 0.35 V, so it started 27 MHz off. The loop then
   never pulled in: the phase slid through the whole ring period at the 27 MHz beat, which is above
   the loop bandwidth (about 10 MHz). A sub-sampling loop has no frequency detection of its own;
   that is what the band search and the PFD helper are for. Fix: the runs with the behavioural ring
   start at its own 6 GHz point (0.35 V); the runs with the transistor ring at 0.3397 V, the point
   the loop bench's oscillator run found at tt.
2. With the transistor sampler fed by the behavioural ring (a sine of 0.3 V amplitude about vdd/2,
   far slower than the ring's rail-to-rail edges) the sampled slope, and so the loop gain, fell;
   the slow tail of the filter zero (2 MHz) was still moving the phase by 1.0 ps over the last
   128 ns, just above the bench's 1 ps settling limit, so `locked` read 0. Not a fault of the
   blocks: with the transistor pump (whose Gm in use is close to its target) and then the
   transistor ring, the loop settled inside the limit (0.75 ps and then 0.14 ps of drift).
3. Every swap with a transistor block first failed its operating point (NaN) at some corners in the
   loop bench's decks: the flops' dynamic nodes and the hold capacitors have no DC path. Fix: the
   solver options of bench/spicerun.py (1 GOhm rshunt, noopiter, one retry with 0.5 GOhm), see
   doc/notes/loop-operating-point.md.

The lock point moves with the blocks: the behavioural T/H's RC puts the ring 9.5 ps before ck; the
transistor reference buffer delays ck by about 46 ps against refin, and the transistor sampler
samples within about 1 ps of ck, which puts the transistor loop's ring edge within 1 ps of ck.
