# sspd and cp: attempt 2 at the static phase, a drain-steered pump

This note records the second of the three recorded attempts that the static phase row allows
(design review R22, R31 and R36). It first finds why attempt 1's loop rang beyond the model, then
tries a pump whose pairs hand over at their drains. The pump met its offset with room, but the
loop's gain fell to two thirds of the model's and the loop did not lock within the bench, so the
candidate is not adopted. `spice/` and `bench/` keep the design as it stood. The candidate is in
`sspd-static-phase-attempt-2.patch` beside this note, which applies on top of attempt 1's patch.

## Why attempt 1's loop rang

Attempt 1's loop overshot a 10 ps reference step by 140 % at tt, where the model gave about 129 %
for the same start. Three runs of the settling deck at tt, from the same start state, separate the
sampler from the pump.

| settling deck at tt | step peak | Kpd Gm in the run, uA/rad |
|---|---|---|
| attempt 1 as it stands (loop bench) | 140.1 % | 0.150 |
| the pump's output held, an ideal clocked Gm of 0.844 uS into the filter, no lag | 120.4 % | 0.171 |
| the same with a first-order lag of 4.82 ns, the pump's step lag | 126.7 % | 0.157 |

The model with the loop bench's own Kpd Gm (0.181 uA/rad) and lag (4.82 ns) follows the third run
within 5.3 % of the step at each ck edge, so the sampler and the rest of the loop are as the model
has them. Over gains of 0.6 to 1.3 times the model's and lags of 2 to 20 ns, no single pole fits
the first run better than 18 %, and the nearest fits take a lag of 9 to 12 ns.
The cause is the pump's hand-over. A pair's source is held at vdd while it is off, and each edge
of ck slews it down through the pair's gates before the pair conducts. The loads go short of
current at every hand-over. With ideal held inputs stepped at their hold edges, the pump's mean
current over each half nanosecond swung between -7.5 and +10.4 nA, its mean over the first half
period after the step was no higher than before it, and it reached about 70 % of the step only in
the third half period.

## The candidate

- The pump hands over at its drains. Each pair has its own tail, on at all times, and four lvt
  pmos switches of 4 fins steer each pair's drains to dl and dr while its clock is high, and to a
  dump diode near the loads' level while it is low. The source switches, the pmos that held the
  off pair's source at vdd and the four dummy devices are gone.
- The pairs' drains are cascoded by lvt devices of the pair's size, biased by a 4-fin rvt pmos
  diode below vdd that carries 4/20 of ib, so that the held gates do not follow the loads.
- The sampler's hold capacitors are 1 fF instead of 0.25 fF.

## What was run

On 2026-12-22, as development runs, the loop bench at tt on attempt 1's candidate, and on attempt
1's candidate with this change the pump bench at tt, ss and ff, the model, loop and offset
benches at tt, and the offset bench with mismatch in one block at a time
(`python3 bench/offset.py --vary BLOCK --seeds 8`) at tt for sspd, cp, refbuf and bias. The trim
table was not generated again. Scratch decks in a folder outside the repository ran the settling runs above, the sampler
bench's deck at N = 20 with the held difference read through the hold, and the pump with ideal
held inputs stepped at their hold edges.

## What it measured

| figure | tt | ss | ff |
|---|---|---|---|
| pump_offset, mV | 2.21 | 2.64 | 2.26 |
| pump_gm_r, % | 5.82 | 3.05 | 6.31 |
| Gm x R over -40 C, corner, 125 C, 1e-3 | 8.46, 8.89, 8.78 | 8.14, 8.63, 8.63 | 8.68, 8.68, 8.93 |
| step lag, ns | 3.80 | 4.03 | 3.26 |

At tt the pump with ideal held inputs gave a clocked Gm of 0.967 uS against 1.11 uS on the static
deck, a dip of current at each hand-over, and pair B's half periods 0.7 nA above pair A's.

The other benches at tt:

| figure | value |
|---|---|
| Kpd at N = 20, 24 and 28, V/rad | 0.157, 0.154, 0.148 |
| bw_min to bw_max, phase margin (table not generated again) | 7.63 to 9.31 MHz, 58.3 deg |
| static_phase (every seed has a zero) | 4.33 ps |
| sigma at N = 20 and 28, output at vdd/2 | 1.08, 0.89 ps |
| nominal zero at N = 20, output at 0.18 V, vdd/2 and vdd - 0.18 V | -0.65, -0.04, 0.84 ps |
| settling run: step peak, phase to ck | 127.3 %, 1.95 ps, not settled (drift 1.25 ps) |
| Kpd Gm in the settling run against the model's | 0.096 against 0.148 uA/rad |
| model_match, locked | 35.55 %, 0 |

Which block carries the spread, at tt, output at vdd/2, seeds 1 to 8 with mismatch in one block:

| varied | N = 20 sigma, ps | N = 28 sigma, ps |
|---|---|---|
| sspd | 0.69 | 0.46 |
| cp | 0.54 | 0.62 |
| refbuf | 0.53 | 0.52 |
| bias | 0.08 | 0.05 |
| every block, seeds 1 to 20 | 1.08 | 0.89 |

## What fell short, and the cause

- The loop's gain. Each pair now conducts while its hold node tracks, and a held gate sits on its
  pair's gate capacitance, which is larger than the hold capacitor. In the sampler's deck the held
  difference fell by 25 to 46 % within 0.7 ns of the hold with 0.25 fF and no cascode, as the on
  side's drain node fell by 0.2 V, and by 10 to 30 % with a cascode on an ideal 0.5 V bias and
  1 fF. The sampler bench
  reads the first 0.6 ns of the hold, while the pump answers to the whole of it, so the model's
  Kpd misses this droop. The settling run's own Kpd Gm was 0.65 of the model's, the loop was
  still moving at the end of the run, and model_match missed.
- The static phase. With Kpd down by a quarter, the pump's offset weighs more in picoseconds, and
  the row was 4.33 ps at tt, as in attempt 1.
- Gm x R runs from 8.14e-3 (ss, -40 C) to 8.93e-3 (ff, 125 C), against 8.4e-3 within 5 %, so its
  centre sits 1 % high and its spread nearly fills the band. The pairs' drain-source room is
  about 0.13 V at tt.

## What is next

The hand-over was the cause of attempt 1's ringing. Development runs at tt after this candidate,
on 2026-12-22, took its pump without the cascodes, with four always-off dummies that cross each
held gate onto the other drain of its own pair (as attempt 1's dummies did on dl and dr), and
with attempt 1's 0.25 fF hold capacitors. In the sampler's deck the held difference then stayed
within 0.3 mV through the hold, as in attempt 1. The pump bench gave 2.78 / 3.14 / 2.84 mV at
tt / ss / ff with Gm x R within 2.62 %, the model bench met every row at tt with Kpd 0.208 V/rad
at N = 20 and a phase margin of 59.9 deg, and the loop bench locked with a step peak of 126.4 %.
Its model_match was 39.54 %, since the settling run's own Kpd Gm was 0.114 uA/rad against the
blocks' 0.189. That pump is in `sspd-static-phase-attempt-3-start.patch`, which applies on top of this
attempt's patch. The third attempt starts from there. It finds where the loop loses that gain,
between the pump's clocked Gm (0.91 uS at code 8 with ideal held inputs, against 0.97 uS at the
pump bench's 0.3 ns of settling and 1.08 uS on the static deck) and the sampler's Kpd in a
periodic steady state rather than at the first hold. The pump's response to alternating pairs
goes on a bench, so that the model carries it, and the sampler bench reads the held difference
over the whole hold.
