# sspd and cp: attempt 1 at the static phase, the low-offset pump with a widened sampler

This note records the first of the three recorded attempts that the static phase row allows
(design review R22, R31 and R36). The candidate took the static phase from about 25 ps to 4.3 to
5.4 ps at 3 sigma, but its loop rings far more than the phase-domain model says, so model_match
missed at tt and ff, and it is not adopted. `spice/` and `bench/` keep the design as it stood. The
candidate, with the bench changes it needed, is in `sspd-static-phase-attempt-1.patch` beside this
note, so that the next attempt can apply it.

## The candidate

- The pump of attempt 3 at the pump's offset (`cp-offset-pump-in-the-loop.md`): an undegenerated lvt
  pair of 56 fins, rvt mirrors over source resistors, a coarse path, its own core in
  `spice/bias.sp`, and C2 at 0.1 pF in `spice/lf.sp`.
- The sampler sized against the pump's gates (R31) and for its own sigma (R36). The tap inverter
  has 12 fins instead of 2, the lvt and sram load diodes 12 and 6 fins, and the mid-level replica
  twice the tap and loads (24, 24 and 12 fins). The switches are 8-fin slvt transmission gates
  instead of 1 fin, and their drivers 8 and 24 fins, so that the drives' delay stands against the
  tap's delay and the hold's Ron x C at every corner. The header and footer are 96 fins. The hold
  capacitors stay 0.25 fF.
- Every ring node carries 24 tap fins (R1). div2's tap and the pfd's replica of it are 12 fins,
  as the sampler's tap. The vco's dummies are 22 fins on p1 (with outbuf's 2) and twice 12 on p2.
- The offset bench holds A's held difference from the start at the level its phase gives, reads
  the second whole period after B's first sample (the pump lags by about 4 ns), and runs its
  instance decks with 10 GOhm node shunts. spicerun gained a gear option set, and the pump's curve
  is checked for a fall only within 0.25 V of held difference.

## What was run

On 2026-12-22, each `signoff sim signoff/putbackpll.toml BENCH --corner C` as a development run
on the candidate: offset at tt, ss and ff, model at tt, ss and ff, pump at ss and ff, vco, delay
and divider at ff, and loop at tt and ff. A copy of the offset bench in a development
configuration, `python3 bench/offset.py --vary BLOCK --seeds 8`, ran at tt for sspd, cp, refbuf
and bias. The trim table was generated again from the three model runs and `python3 -m model` ran
on each corner's blocks with it. One more loop run at ff used a reference step of 3 ps in a scratch
copy of the bench.

## What it measured

The offset bench, |mean| + 3 sigma over seeds 1 to 20, in ps:

| case | tt | ss | ff |
|---|---|---|---|
| N = 20, 0.18 V | 2.90 | 4.59 | 3.58 |
| N = 20, vdd/2 | 3.50 | 3.70 | 4.22 |
| N = 20, vdd - 0.18 V | 4.31 | 3.02 | 5.40 |
| N = 28, 0.18 V | 2.19 | 3.95 | 2.70 |
| N = 28, vdd/2 | 2.35 | 3.18 | 3.13 |
| N = 28, vdd - 0.18 V | 3.05 | 2.52 | 3.91 |
| static_phase, the worst | 4.31 | 4.59 | 5.40 |

Every seed had a zero at every corner. The nominal deck's zero at N = 20 was 0.46, -0.33 and
1.57 ps at tt (output at vdd/2, 0.18 V and vdd - 0.18 V), -0.83, -1.55 and 0.29 ps at ss, and
1.18, 0.10 and 2.68 ps at ff. The slope was 3.76 / 5.93 / 3.69 nA/ps at N = 20.

Which block carries the spread, at tt, output at vdd/2, seeds 1 to 8 with mismatch in one block:

| varied | N = 20 sigma, ps | N = 28 sigma, ps |
|---|---|---|
| sspd | 0.71 | 0.34 |
| cp | 0.45 | 0.34 |
| refbuf | 0.50 | 0.44 |
| bias | 0.07 | 0.07 |
| every block, seeds 1 to 20 | 0.94 | 0.67 |

The other figures of the candidate:

| figure | tt | ss | ff |
|---|---|---|---|
| Kpd at N = 20 and 28, V/rad | 0.216, 0.212 | 0.196, 0.185 | 0.228, 0.232 |
| pump_offset, mV | 3.08 | 3.14 | 3.14 |
| pump_gm_r, % | 2.51 | 2.44 | 1.93 |
| bw_min to bw_max, MHz, and phase margin, with the table generated again | 9.36 to 11.27, 59.5 deg | 7.96 to 9.93, 63.6 deg | 10.17 to 11.52, 53.0 deg |
| settling run: step peak, model_match | 140.1 %, 29.76 % | not run | 175.6 %, 36.67 % |
| fmin, fmax (vco bench) | 4.33, 8.92 GHz | not run | 4.20, 9.35 GHz |
| r1_dead_zone_margin (delay bench) | not run | not run | 23.96 ps |
| lf and pfd leakage into out at vdd - 0.18 V | -3.26 nA | -4.62 nA | -5.12 nA |

At ff the loop ran with a 3 ps reference step as well: peak 181.3 %, model_match 61.21 %. The
loop locked at tt and ff, with spurs under -72 dBc.

## What fell short, and the cause

- The loop. The settling run overshoots a 10 ps step by 140 % at tt and 176 % at ff, where the
  model with the pump's measured lag as one pole gives a phase margin of 59 and 52 deg. A 3 ps
  step at ff gave the same, so it is not the pump's curve. The pump's response inside the loop is
  not the single pole of its step bench. A likely cause, not yet shown, is the off pair's source:
  it is held at vdd, and each A/B hand-over slews it down with about 1 uA for about 2 ns, which
  also explains why the offset bench's slope is only 60 % of Kpd times the model bench's Gm.
- The level. From 0.18 V to vdd - 0.18 V the zero moves by 1.9 ps at tt and ss. The pump's output
  conductance gives about 4 nA of it, and lf the rest: at 25 C the gate-induced leakage of its
  nmos T-switches (gate at 0 V, 1032 fins, out at 0.52 V), and at 125 C the subthreshold current
  of its pmos T-switches, off by only 0.18 V there. One-off decks of lf alone at out = 0.52 V put
  2.56 nA at 25 C and 5.63 nA at 125 C into lf.
- The corner. The nominal at vdd/2 moves from -0.83 ps at ss to +1.18 ps at ff. The pump's own
  current at zero held difference is 1.7 / 5.7 / 1.4 nA at tt / ss / ff (pump bench).
- Kpd spreads -8.9 % at ss and +5.9 % at ff against tt at N = 20, and -12.9 % and +9.5 % at
  N = 28, so the architecture's 8 % is met only about the middle at N = 20.
- The numerics. With 12-fin taps into div2's flop, the offset decks at ff and the model bench's
  pfd deck at ff stopped with "timestep too small" at 5 ps on every option set. 3.3 ps, the loop
  deck's step, ran them. The candidate's benches cost 27 to 41 core-minutes a corner for the offset
  bench and 28 to 37 for the model bench, against about 10 and 13 before.

## What is next

The second attempt keeps the sampler and takes up the pump's hand-over: hold the off pair's
source near its operating level instead of vdd, and measure the pump's response to the
alternating pairs at the loop's rate on a bench, so that the model carries it. The level and the
corner then come from the pump's output devices (longer channels), lf's T-switches (a lower gate
overdrive off, or fewer fins) and the pump's own offset at zero held difference.
