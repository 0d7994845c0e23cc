# cp: an lvt pair on its own multiplier meets the offset, with a lag of 3.7 ns

This note records the second of three recorded attempts at a pump whose first stage does not
multiply its copies' errors (design review R30, R34 and R35). Its second sizing met the offset of
3.2 mV at tt, ss and ff on static decks and held Gm · R within ±4.2 % of its own centre over every
corner and both temperature extremes. Its output current lags a step by 3.2 to 3.9 ns, against
0.23 ns for the pump in use, and it saturates at about 50 nA. Both need work outside the pump
before it can go into the loop, so `spice/cp.sp` and `spice/bias.sp` keep the pump and bias as
they stood. The first attempt is in `cp-offset-undegenerated-pair.md`.

## What was run

The same scratch driver as the first attempt (not kept) ran the static decks of `bench/pump.py`
and a step deck equal to the pump bench's `step_response` on candidate netlists in a run folder,
on 2026-12-22. The pump bench at tt (`signoff sim signoff/putbackpll.toml pump --corner tt`) gives
the pump in use a lag of 0.227 ns by the same measure.

## What changed from the first attempt

The first attempt's slvt diodes sat at 35 to 50 mV of gate voltage, so a diode's drain was below
two Ut while its copy's was saturated. That set a ratio error that grew with temperature, a
current of 27 to 47 nA at zero held difference, and the loss of Gm · R at 125 C. Every mirror is
now rvt at l=40n, whose diodes keep four Ut of drain voltage at 125 C. The pair is lvt, the kind
whose multiplier works at every corner, at the multiplier's 10 nA a fin.

| stage | sizing B | sizing B2 |
|---|---|---|
| multiplier (bias.sp) | lvt l=20n, 40 and 160 fins, cascoded by two more of each, 90 kOhm, pmos mirror rvt 8 fins over 200 kOhm, 0.42 uA at tt | as B |
| tail | rvt l=40n, 10 fins under 192 kOhm into 24 over 120 kOhm | 10 into 28 over 69 kOhm |
| pairs, dummies | lvt l=20n, 48 fins | 56 fins |
| loads dl, dr, 0.08 V across their resistors | 84 and 20 fins | as B |
| copies cl, cr, 0.08 V | 16 and 21 fins | as B |
| diodes xl, xr, 0.04 V | 71 and 37 fins | 142 and 74 fins |
| turnaround yl, py, 0.04 V | 52 fins | 104 fins |
| output op, on, 0.04 V | 18 and 2 fins | 36 and 4 fins |

Each resistor carries its group's share of the drop above, from 69 kOhm to 10.5 MOhm.

## What it measured

| figure | B, tt | B2, tt | B2, ss 125 C | B2, ff -40 C |
|---|---|---|---|---|
| sigma of the mean of A and B, seeds 1 to 20 | 3.43 mV | 2.92 mV | 2.97 mV | 2.97 mV |
| sigma, A alone and B alone | 3.90, 3.88 mV | 3.28, 3.49 mV | | |
| sensitivity run's prediction, mean of A and B | 3.88 mV | 3.16 mV | | |
| Gm at code 8 | 0.953 uS | 1.107 uS | 0.850 uS | 1.371 uS |
| current at zero held difference, 0.18 V, vdd/2, vdd - 0.18 V | 3.3, 1.4, -0.4 nA | 4.1, 1.8, -0.3 nA | 8.5, 6.1, 3.7 nA | 4.3, 1.5, -1.1 nA |
| lag after a step, mean delay | 2.78 ns | 3.73 ns | 3.87 ns | 3.22 ns |

B at ss and ff gave 3.49 and 3.47 mV. B2's Gm · R at code 8 was 8.65, 8.86 and 8.35e-3 at -40, 25
and 125 C at tt, 8.50 and 8.16e-3 at -40 and 125 C at ss, and 8.77 and 8.55e-3 at -40 and 125 C at
ff: within ±4.2 % of 8.51e-3, so a tail 1.3 % smaller centres it on 8.4e-3 within ±5 %. In B2 the
output pair gives 1.22 and 1.20 mV of the prediction, each input device 1.04 mV (its pair's share
in the mean), the turnaround 0.70 mV each and the copies cl, cr about 0.5 mV each.

At ss and 125 C, B's current against the held difference peaks at +53 and -45 nA near ±120 mV
and falls back to +41 and -32 nA at ±vdd/2. The fall was not traced to its device. `pump_shape`
refuses such a curve, since the model's curve must rise.

## What fell short, and the cause

Lag. The offset of an output device is its ΔVth times its gm over the pump's Gm, and its mirror's
pole sits near that gm over its gate capacitance. At a Gm of 1.05 uS, output devices that give
about 1.2 mV each put that pole below 100 MHz, and the chain's four mirror nodes add to the mean
delay above. A scratch calculation on model/loop.py's open loop, with the delay as a first-order
lag and the loop gain at 0.75, 1.0 and 1.31 of the trim's nominal (no bench run), shows what it
does. With C2 at 0.5 pF, a lag of 3.73 ns takes
the phase margin from 61° to 53° and the bandwidth at 1.31 of nominal to 15.2 MHz against 14. With
C2 at 0.05 to 0.1 pF, the pump's lag takes the place of C2's pole, and the margin is 59 to 61°
with the bandwidth from 7.9 to 14.2 MHz.

Pull-in. The undegenerated pair saturates at twice Gm · n · Ut, about 50 nA, where the pump in
use reaches 290 nA. The model bench's relock with a stand-in that saturates at 67 mV was 1008 ns
at ss against 1 µs (design review R35).

Hold nodes. The 56-fin pairs and their dummies load each hold node with about 3.5 fF where the
hold capacitor is 0.25 fF, which moves the sampler's zero (R31) and its Kpd.

## A coarse path for pull-in, first sizings

The stepped model on the committed blocks of the CI rehearsal of 2026-12-21, with B2's measured
curve in place of the pump in use's (the fall at the ends held flat, a stand-in the model bench
would refuse), relocked in 844 / 1016 / 668 ns at tt / ss / ff. A coarse path was then drawn
beside B2: split-tail slvt pairs for A and B with 20 kOhm between their sources and 4 uA of
tail, into pmos loads of their own, whose copies each feed a node that an nmos sink pulls down
by a threshold current. Only a side's current above the threshold reaches an nmos diode, and
its copy drives out (the vap side through a pmos turnaround).

| sizing | threshold, of the tail | loads | pairs | curve at +-180 mV, ss | sigma, mean of A and B, tt / ss / ff |
|---|---|---|---|---|---|
| C1a | 0.7 | 8 fins | 4 fins | +160, -138 nA | 21.8 / 9.1 / 34.3 mV |
| C1b | 0.85 | 16 fins over 0.1 V | 16 fins | +62, -47 nA, as B2 | 2.73 / 2.88 / 15.6 mV |

With C1a's curve (held flat at the ends), the stepped model relocked in 768 / 944 / 632 ns, as
with the pump in use. But C1a conducted at zero held difference in many seeds: its 8-fin loads
copy within about 29 % in weak inversion, against a margin of 40 % of the tail. C1b's margin
holds at tt and ss, but its nominal never reached the threshold. By a hand estimate, which no
operating point was read to confirm, its loads take 0.17 V at the threshold and leave the slvt
pair's drains within 30 mV of their sources. At ff its sigma of 15.6 mV points to seeds in which
it conducted. The coarse pair's drain headroom and the threshold's margin over the
loads' mismatch are the first things to design.

## What is next

The third attempt is the integration. It takes B2 with its tail centred, measures the pump's lag
in the model bench and puts it into L(s) and the stepped model, moves C2 down to give the lag room,
regenerates the trim table, adds a degenerated coarse path that conducts only beyond the 3σ static
phase for pull-in, and sizes the sampler's hold nodes against the pair with the sampler's work.
