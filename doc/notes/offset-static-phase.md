# offset: static phase error far over 4 ps from mismatch

The offset bench (`bench/offset.py`) judges static_phase, the row `offset.spe3s_ps`: |mean| + 3
sigma over 20 fixed seeds of the static phase error from the sampler's ck, worst of N = 20 and 28 and
of the pump output held at 0.18 V, vdd/2 and vdd - 0.18 V. This note records what it measured on the
blocks as they stood, and the checks behind its method.

## What was run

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
At ff the bench did not finish: at -40 C the transient decks stop with "timestep too small", first
at A's first sample (0.16 ns), and after finer steps there, at 2.77 ns near the tap load, on KLU
and on Sparse 1.3 with both of spicerun's option sets. That is open.

## What went wrong, and the cause

The nominal deck, with no mismatch, sits within 5 ps of ck in every case, and the three levels of
the pump output move it by about 2.8 ps at N = 20 (the second review's case 3, now measured). The
figure is set by mismatch: sigma is 3.4 to 5.3 ps. With the detector and pump slope of the nominal
deck (Kpd times Gm, 7.5 nA/ps at N = 20 and 9.5 nA/ps at N = 28, tt), 4.3 ps rms is about 32 nA rms
of offset current into vctl, or about 30 mV rms of held difference at Gm = 1.05 uS, against the
plan's pump offset sigma of 5 mV. The mean also sits about 2 ps below the nominal, which a skewed
spread of offsets gives.

The bench does not yet say which block carries the spread. `python3 bench/offset.py --vary cp` (or
sspd, refbuf, bias, lf, pfd, comma-separated) varies only those blocks' devices with the same draws,
and `--seeds 8` shortens the run; those runs have not been made. The fix belongs to the cp and sspd
designs (larger or stronger-inverted mirror devices in the pump, larger tap and replica devices in
the sampler), not to this bench.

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
ck, until the zero of every case lies between two phases. Linear interpolation between those two
gives the error. Phase is p0's rising crossing less ck's, positive when p0 is late.

| check | result |
|---|---|
| window settling: mean current of the first whole period after 2.05 ns against the settled value | within 0.6 nA (0.08 ps) at tt |
| step: 10 ps largest, 4 ps breakpoints over each clock edge, against a 2 ps step throughout | zero within 0.03 ps at tt; 5 ps and 8 ps breakpoints moved it by 0.14 and 0.6 ps |
| solver: KLU against Sparse 1.3 on the same deck | currents within 0.001 nA, 1.75 times faster |

A 10 ps step across ck's own edge moved that edge by 3 ps, which is why the bench forces fine steps
over each clock edge and nowhere else. These checks, and the pump and leakage comparisons above, were
one-off decks run beside the bench at tt and are not kept; the delvtrand check is kept, inside the
bench, which runs it at every corner.

## Cost

A transient instance takes about 11 s a pass on KLU, 1214 time points (1281 at ss) of about 200
devices, and needs two passes at each N, a few three. The ring edge's oscillator runs, the timing
run and the static decks take about 2 minutes more.

| corner | wall time, 2 runs side by side on a shared machine | processor time of the ngspice runs |
|---|---|---|
| tt | 1093 s | not printed (the run predates bench_cpu_s) |
| ss | 1292 s | 1338 s (22.3 core-minutes) |

At ss the bench is over its 20 core-minute budget by about 12 %. Eighteen seeds would fit.

## Planted fault

`tests/faults/refbuf-ckb-pmos-undersized.patch` draws refbuf's ckb output pmos with 2 fins where ck's
has 6. In a refbuf-only deck at tt it moved ckb's rising edge 14.7 ps later against ck (1.0 ps as
drawn). With the patch on a copy of the project, the bench at tt (3 seeds) moved the nominal static
phase error by +3.0 ps at N = 20 and vdd/2 (from -1.18 to +1.84 ps), to at most 3.7 ps, and printed
spe3s_ps = 23.3. The nominal shift alone stays under 4 ps, and the unpatched design already fails,
so the fault does not yet tell a working bench from a broken one; a larger skew would.
