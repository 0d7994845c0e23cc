# Loop bench: the model from its own block runs

Design review R20 found that model_match took Kpd Gm from the settling run it judges, so only
R, C1 and C2 were independent of that run. The loop bench now builds the model from block runs of
its own, as the model bench measures the blocks. This note records what those runs gave and the
gap that they left open. It also records the lock-only mode that the wireload bench's loop part
uses.

## What the loop bench measures for the model

| quantity | run | how |
|---|---|---|
| Kpd at N = 24 | sampler_n24 | sampler.characteristic, the ring at the oscillator run's band and control voltage, a pump at the trimmed code on the holds of every sampler of the bank |
| Gm | gm_codeCC_plus, gm_codeCC_minus | pump.gm_of at the trimmed code only, out held at vdd/2 |
| Kvco | the two fit runs | the slope of the fit's line at the lock point |
| R, C1, C2 | none | the lf subcircuit's parameters in the netlist, at the corner's scales |

The bench prints each figure with the run it came from. It also prints the settling run's own
Kpd Gm over the model's as `settle_over_model_kpd_gm`, which no row reads.

## The pump's gates do not close the gap

What was run: the sampler bank at N = 24, once as it was, with the pump only on the first
sampler, and once with a pump on every sampler and the wire load on the nets between blocks. At
tt the ring sat in band 9 at 0.37154 V, at ss in band 7 at 0.31272 V, as in the loop bench's
oscillator runs. The runs used a development script outside the benches that calls
`sampler.characteristic`.

What went wrong: R20 expected the bank's Kpd to be low because most of its samplers had no pump
gates on their holds. With the pumps and the wire loads, Kpd stays the same at tt and falls by
7.6 % at ss. The settling run's Kpd Gm is 13 % (tt), 22 % (ss) and 9 % (ff) above the model's.

| corner | bank | pump code | hold read | Kpd (V/rad) | zero (ps) | CPU s, ring run and bank |
|---|---|---|---|---|---|---|
| tt | pump on the first sampler only | 8 | 0.6 ns | 0.2062 | 1.146 | 25.9 |
| tt | pump on every sampler, wire loads | 8 | 0.6 ns | 0.2062 | 3.568 | 53.8 |
| tt | pump on every sampler, wire loads | 7 | whole hold | 0.2057 | 3.567 | 79.1 |
| ss | pump on the first sampler only | 8 | 0.6 ns | 0.1882 | 2.398 | 27.3 |
| ss | pump on every sampler, wire loads | 8 | 0.6 ns | 0.1738 | 5.538 | 53.6 |

The runs with the pump on the first sampler only repeat the model bench's Kpd at N = 24 (0.2062
and 0.1882 V/rad in its CI run). The loads move the sampler's zero by 2.4 ps at tt and 3.1 ps at
ss. At ff the loop bench's bank read 0.2239 V/rad at code 6, where the model bench's CI run read
0.2164 V/rad with the pump on the first sampler only.

A bank at ss with every pump but the wire load set to nothing gave 0.2055 V/rad. That run does
not separate the pump's gates from the wire load on the holds, since the oscillator run that
records the ring's waveform lost its wire loads too.

The pump is linear over the held differences that the settling run sees. At code 7, tt and out
at 0.35 V, Gm is 0.9362, 0.9360, 0.9333 and 0.9273 uS at 5, 20, 60 and 100 mV.

Cause: still open. Neither the pump's gates on the holds, nor the part of the hold that is read,
nor Gm's compression explains the gap. The settling deck (bench/settle.sp) has no wire load on
the holds yet, where the bank now has one, and at ss that alone may account for part of it. The
other differences are the ring's waveform (played back from the oscillator run in the bank, from
the fit's behavioural ring in the settling run), the pump's output at vctl rather than vdd/2,
and the settling run's own estimate, a line through each period's mean pump current against the
ring's phase over phases up to 10 ps.

Fix: model_match now compares against the independent model and reads the larger error that
the gap gives. The comparison still sees a wrong gain. `settle_sensitivity` gives 40 % and
42.5 % at tt, and 32.6 % and 37.3 % at ss, for Kpd Gm halved or doubled.

## Results

The loop bench ran under `signoff sim signoff/putbackpll.toml loop --corner C` with
PUTBACKPLL_JOBS=1, beside the lock-only runs below. Landed is the CI run that this work started
from.

| figure | tt landed | tt now | ss landed | ss now | ff landed | ff now |
|---|---|---|---|---|---|---|
| gain code | 7 | 7 | 9 | 9 | 6 | 6 |
| model_kpd_v_per_rad | - | 0.2062 | - | 0.1738 | - | 0.2239 |
| model_gm_us | - | 0.9360 | - | 0.9615 | - | 1.0372 |
| model_kpd_gm_ua_per_rad | 0.2181 (the settling run's) | 0.1930 | 0.2046 (the settling run's) | 0.1671 | 0.2532 (the settling run's) | 0.2323 |
| settle_over_model_kpd_gm | - | 1.130 | - | 1.224 | - | 1.090 |
| model_bandwidth_mhz | 11.36 | 10.05 | 10.98 | 8.87 | 12.09 | 11.18 |
| model_error_pct | 3.14 | 7.48 | 3.62 | 8.22 | 2.85 | 7.39 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| spur250_dbc | -74.24 | -74.24 | -79.30 | -79.30 | -81.19 | -81.19 |
| spur500_dbc | -68.80 | -68.80 | -76.08 | -76.08 | -83.35 | -83.35 |
| power_mw | 2.105 | 2.105 | 1.583 | 1.583 | 2.815 | 2.815 |

| stage, CPU s | tt landed | tt now | ss landed | ss now | ff landed | ff now |
|---|---|---|---|---|---|---|
| oscillator run | 49 | 43 | 37 | 44 | 58 | 60 |
| block runs | - | 57 | - | 72 | - | 71 |
| fit | 67 | 62 | 68 | 77 | 94 | 122 |
| settling run | 840 | 737 | 862 | 988 | 903 | 874 |
| transistor cycles | 633 | 472 | 588 | 566 | 632 | 515 |
| whole bench | 1590 | 1371 | 1556 | 1746 | 1687 | 1642 |

The stages' CPU time moves with the load on the machine, so compare the block runs with the
whole bench of the same run. They cost 4 to 4.3 % of it.

## The lock-only mode

`python3 bench/pll.py --lock-only`, or PUTBACKPLL_LOCK_ONLY=1 under signoff, runs the oscillator
run, the fit, a settling run with no reference step and the two ten-cycle runs. It prints locked,
the spurs and power, and no model comparison. Its settling run starts as the bench's does (the
ring 3 ps early at the fitted lock point).

The run's length comes from the model in the same way as SETTLE_STOP. You print the table with

    python3 bench/pll.py --settle-table --lock-only

With no step the start's tail alone sets the length. The judged periods can read small while the
tail's overshoot sits inside them (tt at 168 ns), so the bench takes the shortest length from
which on every longer one meets the margins. That is 248 ns, set by tt and ff.

| length (ns) | tt drift / spread (ps) | ss drift / spread (ps) | ff drift / spread (ps) |
|---|---|---|---|
| 160 | 0.63 / 1.82 | 0.43 / 1.09 | 0.33 / 1.74 |
| 176 | 0.36 / 0.74 | 0.14 / 0.43 | 0.80 / 0.99 |
| 200 | 0.55 / 0.63 | 0.22 / 0.25 | 0.97 / 1.07 |
| 224 | 0.58 / 0.70 | 0.23 / 0.28 | 0.76 / 0.96 |
| 240 | 0.52 / 0.65 | 0.22 / 0.27 | 0.55 / 0.75 |
| 248 | 0.47 / 0.61 | 0.20 / 0.26 | 0.45 / 0.63 |
| 272 | 0.34 / 0.45 | 0.16 / 0.21 | 0.20 / 0.33 |

The runs below went under signoff with PUTBACKPLL_LOCK_ONLY=1 and the wire load at 0.15 fF, so
that you can set them beside the loop bench's.

| figure | tt | ss |
|---|---|---|
| settling run: drift / spread (ps) | 0.104 / 0.133 | 0.146 / 0.192 |
| hand-over (ppm) | -2.4 | -2.0 |
| locked | 1 | 1 |
| spur250_dbc | -74.29 | -79.93 |
| spur500_dbc | -68.77 | -76.67 |
| power_mw | 2.105 | 1.583 |
| oscillator run, CPU s | 43 | 43 |
| fit, CPU s | 66 | 82 |
| settling run, CPU s | 536 | 743 |
| transistor cycles, CPU s | 527 | 605 |
| whole run, CPU s | 1171 | 1473 |

At tt the run took 19.5 core-minutes against the aim of 18. The ten-cycle runs are now as large
a part as the settling run, and the model allows no shorter settling run with the lock test's
margins. Under signoff's loop entry the row model_match reads no value in this mode, so you run
it only for the wireload bench's loop part.
