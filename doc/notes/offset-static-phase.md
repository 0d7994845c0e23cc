# offset: static phase error far over 4 ps from mismatch

The offset bench (`bench/offset.py`) judges static_phase, the row `offset.spe3s_ps`: |mean| + 3
sigma over 20 fixed seeds of the static phase error from the sampler's ck, worst of N = 20 and 28 and
of the pump output held at 0.18 V, vdd/2 and vdd - 0.18 V. This note records what it measured on the
blocks as they stood, and the checks behind its method.

## What was run first

You ran `bench/offset.py` through the development harness at tt, ss and ff (20 seeds, pump code
8 as the stand-in for the trimmed code, blocks as they stood on 2026-12-20 near 17:00 UTC). The
figures are in picoseconds, p0's rising crossing against ck's, negative when p0 is early.

| corner | case | nominal | mean | sigma | \|mean\| + 3 sigma |
|---|---|---|---|---|---|
| tt | N = 20, 0.18 V | -2.54 | -4.53 | 4.27 | 17.35 |
| tt | N = 20, vdd/2 | -1.18 | -3.08 | 4.26 | 15.86 |
| tt | N = 20, vdd - 0.18 V | 0.30 | -1.48 | 4.24 | 14.20 |
| tt | N = 28, 0.18 V | -1.63 | -3.24 | 3.39 | 13.41 |
| tt | N = 28, vdd/2 | -0.57 | -2.09 | 3.38 | 12.23 |
| tt | N = 28, vdd - 0.18 V | 0.63 | -0.82 | 3.36 | 10.91 |
| ss | N = 20, 0.18 V | -5.03 | -7.43 | 5.33 | 23.43 |
| ss | N = 20, vdd/2 | -2.89 | -5.22 | 5.32 | 21.18 |
| ss | N = 20, vdd - 0.18 V | -0.33 | -2.53 | 5.28 | 18.37 |
| ss | N = 28, 0.18 V | -3.28 | -5.23 | 4.35 | 18.30 |
| ss | N = 28, vdd/2 | -1.52 | -3.41 | 4.36 | 16.49 |
| ss | N = 28, vdd - 0.18 V | 0.61 | -1.19 | 4.35 | 14.22 |

static_phase (the worst case, N = 20 at 0.18 V) is 17.3 ps at tt and 23.4 ps at ss, against 4 ps.
At ff the bench did not finish: at -40 C the transient decks stopped with "timestep too small", first
at A's first sample (0.16 ns), and after finer steps there, at 2.77 ns near the tap load, on KLU
and on Sparse 1.3 with both of spicerun's option sets. A 5 ps largest step cured that
(doc/notes/offset-timestep.md).

## What it measures now

You ran the finished bench through the development harness at tt, ff and ss on 2026-12-20 between
22:21 and 23:04 UTC (20 seeds, each N at its trimmed code, cp.sp of 18:07 UTC and sspd.sp of
17:55 UTC). No deck
stopped on its time step. At every corner seed 10 has no zero at one N or both, so the bench stops
with a message, exits non-zero and prints no static_phase. The mean and sigma below are of the
zeros that the bench printed for the other seeds, at the held level vdd/2, in ps. They are not the
figure, which cannot leave a seed out.

| corner | N | code | nominal | seeds without a zero | mean of the rest | sigma of the rest |
|---|---|---|---|---|---|---|
| tt | 20 | 8 | -0.85 | seed 10 | 3.72 | 10.63 |
| tt | 28 | 6 | -1.06 | seed 10 | 2.25 | 9.39 |
| ff | 20 | 7 | 1.56 | none | 6.65 | 11.74 |
| ff | 28 | 4 | 0.41 | seed 10 | 3.56 | 8.67 |
| ss | 20 | 10 | -3.16 | seeds 10 and 13 | 0.11 | 9.98 |
| ss | 28 | 8 | -2.77 | seeds 10 and 13 | -0.20 | 7.86 |

At tt, N = 20 and vdd/2, seed 10's current into the held node is -176 nA at ck and at best
-17.3 nA, at 36 ps. At N = 28 it comes within 0.7 nA of zero at 26 ps with the output held at
0.18 V, and stays negative. The pump's offset in that
seed is as large as the whole correction that the sampler and pump can make.

## What went wrong, and the cause

In the first runs the nominal deck, with no mismatch, sat within 5 ps of ck in every case, and the
three levels of the pump output moved it by about 2.8 ps at N = 20 (the second review's case 3). The
figure was set by mismatch: sigma was 3.4 to 5.3 ps. On the pump of 18:07 UTC it is about 10 ps. With the detector and pump slope of the nominal
deck (Kpd times Gm, 7.5 nA/ps at N = 20 and 9.5 nA/ps at N = 28, tt), 4.3 ps rms is about 32 nA rms
of offset current into vctl, or about 30 mV rms of held difference at Gm = 1.05 uS, against the
plan's pump offset sigma of 5 mV. The mean also sits about 2 ps below the nominal, which a skewed
spread of offsets gives.

## Which block carries the spread

`python3 bench/offset.py --vary cp --seeds 8` (or sspd, refbuf, bias) varies only that block's
devices, with the same draws as a run of every block. These runs were made at tt on cp.sp of
18:07 UTC and sspd.sp of 17:55 UTC, with the pump at code 8 at both N (the bench's trimmed code is
8 at N = 20 at tt, and 6 at N = 28). Figures are in ps, at the held level vdd/2.

| varied | N = 20 mean | N = 20 sigma | N = 28 mean | N = 28 sigma |
|---|---|---|---|---|
| cp | 2.58 | 8.41 | 1.27 | 6.37 |
| sspd | -1.09 | 1.04 | -1.41 | 0.72 |
| refbuf | -0.96 | 0.39 | -1.36 | 0.38 |
| bias | -0.83 | 0.16 | -1.21 | 0.09 |
| all, seeds 1 to 8 of the 20-seed run (code 6 at N = 28) | 1.97 | 9.10 | -0.56 | 6.73 |

The nominal zero is -0.85 ps at N = 20 and -1.24 ps at N = 28. The pump carries 98 % of the
variance. lf and pfd need no run: the bench takes their leakage from the nominal netlist, and
neither sits in the transient instances, so their mismatch cannot move the zero.

A one-off scratch copy of the bench (not kept) then ran each seed's pump alone at its operating
point, with the inputs at the held mid-level and mismatch in one group of the pump's devices at a
time. Divided by the N = 20 slope, the pump's offset current gives the shift of the zero. It ranks
the groups but is not the figure: with every pump device varied it gives sigma 10.1 ps against the
transient's 8.4 ps.

| pump devices varied (seeds 1 to 8, tt, code 8) | sigma of the zero shift, ps |
|---|---|
| all | 10.1 |
| output fingers Nop, Nopb, Non, Nonb | 6.1 |
| pmos load diodes Ndl, Ndr and their copies Ncl, Ncr | 4.0 |
| tail bias Nib, split tail Ntl_p and Ntl_n, steering and switch | 2.5 |
| input pairs NiA, NiB and their dummies | 1.4 |
| turn-around Nyl, Npy | 1.3 |
| nmos diodes Nxl, Nxr | 1.1 |

The fix belongs to the pump. Its output fingers (9 fins) and its load mirrors (16 of 74 fins) copy
a small current in weak inversion, where 5 mV of threshold moves the current by about 14 %. The
output's standing current is large against the current that the largest held difference makes, so
at ff one seed's offset current exceeds the pump's whole correction (below).

## How the bench measures

Every device of bias, refbuf, sspd, cp, lf and pfd gets delvtrand = 15 mV / sqrt(nfin) times a normal
draw from numpy's `default_rng(seed)`, seeds 1 to 20, 349 devices a seed. A tiny deck at tt showed
that the ASAP7 BSIM-CMG model takes the instance parameter and that a positive delvtrand lowers |Vth|
by exactly that amount, on nmos_rvt and pmos_rvt alike (30 mV moved the gate voltage at 0.1, 1 and
10 uA by 30.0 mV, nfin = 2, |vds| = 50 mV).

Each seed is an instance of its own in a shared deck: bias, refbuf from the 250 MHz reference through
its own 200 Ohm with 50 ps edges, sspd, and the pump with out held at vdd/2. The sampler's vin comes
from a ring source through 100 Ohm and is loaded by a second tap inverter, as div2 loads p0. The ring
source is the Fourier series (to harmonic 9) of one period of p0 from an oscillator run of
`bench/osc.sp` at the band nearest N x 250 MHz, time-scaled to exactly N x 250 MHz.

The other two levels and the leakage come from static decks. lf with its presets off and pfd with
en = 0 only leak onto the held node, and three seeds moved that leakage by 0.03 nA at tt, so the
nominal netlist gives it. The pump's change of output current with its own voltage comes from each
seed's pump at the three levels with its inputs at the sampler's mid-level, averaged over A's pair
on and B's. At tt it agreed within 0.5 nA with transient copies of the pump in use (nominal and
seeds 1 to 3, at two phases each).

The first pass puts every ring edge on the nominal ck. Each later pass puts an instance's edge 1.3
times past the zero that the nominal slope predicts, plus 1 ps, measured from that instance's own
ck. From an instance's third phase on, the step is at least the span of the phases it has tried,
so the span doubles each pass. The search reaches 0.45 of a ring period either side of ck (90 ps
at N = 20, 64 ps at N = 28) within its 10 passes. Within half a period the rising p0 crossing
nearest ck is the one that was placed. Linear interpolation between the two phases that bracket
the zero gives the error. Phase is p0's rising crossing less ck's, positive when p0 is late.

A zero past a quarter of the ring period counts in the figure as it is, and the bench prints how
many seeds have one (`n20_seeds_past_quarter`). When a seed's current does not cross zero anywhere
in the search range, the pump cannot cancel that seed's offset at any phase and the loop has no
lock point. The bench then stops with a message that names the seed and the current nearest zero,
and prints no figure.

The earlier search stopped at 25 ps and did not widen, so it could not bracket a seed whose zero lay
beyond that (at ff seeds reach 30 ps), and it stopped with an error about repeated phases.

Each N runs the pump code that the trim gives it. Oscillator runs of `bench/vcosweep.py` on the band
of that N's ring edge at pre_lo and pre_hi give the frequencies, and `model/trim.py` counts them as
the logic does (replay, fb phases from seed 1) and looks the code up in the trim table. These four
runs took 74 s of processor time at tt.

The bench steps at most 5 ps. With 10 ps it stopped with "timestep too small" across the ring's
edges at tt and ff (doc/notes/offset-timestep.md). At ff (-40 C) some decks' operating points do
not converge with rshunt = 1 GOhm and are run again with spicerun's second option set (0.5 GOhm),
as that set is meant for. The retries cost a failed operating point each.

| check | result |
|---|---|
| window settling: mean current of the first whole period after 2.05 ns against the settled value | within 0.6 nA (0.08 ps) at tt |
| step: 10 ps largest, 4 ps breakpoints over each clock edge, against a 2 ps step throughout | zero within 0.03 ps at tt; 5 ps and 8 ps breakpoints moved it by 0.14 and 0.6 ps |
| step: 5 ps largest against 3 ps, four instances at N = 28 | phases within 0.014 ps, currents within 0.18 nA (0.03 ps) at tt |
| solver: KLU against Sparse 1.3 on the same deck | currents within 0.001 nA, 1.75 times faster |

A 10 ps step across ck's own edge moved that edge by 3 ps, which is why the bench forces 4 ps steps
over each clock edge. These checks, and the pump and leakage comparisons above, were
one-off decks run beside the bench at tt and are not kept; the delvtrand check is kept, inside the
bench, which runs it at every corner.

## Cost

A transient instance takes about 15 s a pass on KLU at the 5 ps step (1843 time points at tt, 1785
at ff), and needs two passes at each N, a few three. A seed with no zero takes three more passes of
one instance. The oscillator runs of the ring edge and the trim, the timing run and the static decks
take 4 to 6 minutes of wall time, mostly one run at a time.

| corner | wall time | processor time of the ngspice runs |
|---|---|---|
| tt, one run at a time | 1433 s | 1372 s (22.9 core-minutes) |
| ff, one run at a time | 1682 s | 1622 s (27.0 core-minutes) |
| ss, two runs at a time | 880 s | 1441 s (24.0 core-minutes) |

The bench is over its 20 core-minute budget by 15 % at tt, 20 % at ss and 35 % at ff. The 5 ps step costs
about 1.5 times the old 10 ps step, and the trim's oscillator runs 1.2 core-minutes at tt.

## Planted fault

`tests/faults/refbuf-ckb-pmos-undersized.patch` draws refbuf's ckb output pmos with 2 fins where ck's
has 6. In a refbuf-only deck at tt it moved ckb's rising edge 14.7 ps later against ck (1.0 ps as
drawn). With the patch on a copy of the project, the bench at tt (3 seeds) moved the nominal static
phase error by +3.0 ps at N = 20 and vdd/2 (from -1.18 to +1.84 ps), to at most 3.7 ps, and printed
spe3s_ps = 23.3. The nominal shift alone stays under 4 ps, and the unpatched design already fails,
so the fault does not yet tell a working bench from a broken one; a larger skew would.
