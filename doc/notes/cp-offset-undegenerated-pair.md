# cp: an undegenerated first stage cuts the offset and slows the pump tenfold

This note records the first of three recorded attempts at a pump whose first stage does not
multiply its copies' errors (design review R30 and R34). The candidate brought the pump's offset under mismatch from 50.4 mV to
4.1 mV of held difference in sigma at tt, but its output current took 2.65 ns to follow a step
where the pump in use takes 0.24 ns, and at 125 C it lost a quarter of its Gm · R. `spice/cp.sp`
and `spice/bias.sp` keep the pump and bias as they stood.

## What was run

A scratch driver in a run folder (not kept) called the static decks of `bench/pump.py`
(`bias_current`, `device_sensitivity`, `mismatch_offsets` and the static Gm decks that the pump
bench's `static_gm` now runs) on a candidate `cp.sp` and `bias.sp`, on 2026-12-22. A step deck of
its own held one pump at code 8 with pair A on, stepped the held difference from -5 mV to +5 mV at
1 ns and read the current into out held at vdd/2. The pump in use gives σ = 50.4 mV for the mean of
A and B at tt in the pump bench (`signoff sim signoff/putbackpll.toml pump --corner tt`, the same
day).

## The candidate

| stage | pump in use | candidate |
|---|---|---|
| bias of the pump | a copy of the shared rvt core, 10 uA | a beta multiplier of its own, lvt l=20n, 40 and 160 fins, 90 kOhm, 0.42 uA at tt |
| tail | two tails of 4 uA, 65 kOhm between the pair's sources | one tail of 0.67 uA steered to A on ck and to B on ckb, no degeneration |
| input pairs | slvt, 4 fins | lvt, 32 fins, at the multiplier's 10 nA a fin |
| mirrors | self-cascodes, slvt over rvt | slvt over a source resistor with 0.05 V across it, the same fins and code groups |
| output | 9 fins and 1 switched | 18 fins and 2 switched |

A first multiplier of slvt devices did not work at 125 C. Its diodes sat at about 35 mV of gate
voltage there, so the cascoded pair had no drain voltage left, and its current stopped following
1/R (56 mV across its resistor where 49 mV was due). The lvt core gives 37, 50 and 29 mV across
its resistor at 25, 125 and -40 C, n·Ut·ln 4 within 3 %, at every corner.

## What it measured

| figure | tt, 25 C | ss, 125 C | ff, -40 C | tt, -40 C | tt, 125 C |
|---|---|---|---|---|---|
| Gm at code 8, uS | 0.821 | 0.512 | 1.140 | 0.900 | 0.625 |
| Gm · R (plan 8.4e-3) | 6.57e-3 | 4.92e-3 | 7.30e-3 | 7.20e-3 | 5.00e-3 |
| offset at 0.18 V, vdd/2, vdd - 0.18 V, nA | 12.4, 7.8, 3.5 | 36.6, 27.4, 5.1 | 11.8, 6.0, 0.6 | 7.8, 4.1, 0.5 | 46.7, 33.0, 1.2 |

At tt the sensitivity run predicted 4.32 mV for the mean of A and B and 5.12 mV for A alone.
Seeds 1 to 20 gave 4.11 mV (A 4.53, B 4.85) about a mean of 9.9 mV. The largest shares were the
output pair (1.80 and 1.73 mV), each input device (1.38 mV) and the turnaround (0.95 and 0.75 mV).
The pump in use gives Gm · R of 8.26e-3, 8.37e-3 and 8.48e-3 at -40, 25 and 125 C at tt, 8.35e-3
at ss and 125 C and 8.25e-3 at ff and -40 C, and its output current follows a step in 0.24 ns to
63 % (0.31 ns at ss).

The candidate's current followed the step in 2.65 ns to 63 % at tt. Node by node, the load dl
took 0.68 ns, the diode xl 1.74 ns and the turnaround yl 3.24 ns.

## What went wrong, and the cause

The speed is lost by design, not by sizing. A copy that drives out with an error ΔVth moves the
offset by ΔVth · gm_c / Gm, gm_c its own transconductance and Gm the pump's, 1.05 uS. Its mirror's
pole is near gm_c over the copy's gate capacitance, about 0.035 fF a fin. For 1.3 mV from each
output device at 15 mV over the root of its fins, the pole falls near 100 MHz, and the chain of
four mirror nodes adds up to the 2.65 ns above. The pump in use runs its chain at 0.33 V of I/Gm,
about ten times the current, which is why it is fast and why every copy error costs 3.3 mV a
per cent. The loop's phase margin at ff is 56.9° against 50°, and a lag of 2.65 ns costs about
7° at the unity-gain frequency there.

At 125 C the mirrors' 0.05 V grows with the bias, which is PTAT, while the output devices need
four Ut to saturate. Near the rails they leave saturation, so Gm · R falls 25 % and the current at
zero held difference moves by 35 nA over the output range.

## What is next

A next attempt keeps the undegenerated pair but takes the pump's lag into the loop on purpose.
The filter's C2 pole (3.8 ns) and the pump's lag both filter the 500 MHz ripple, so C2 can give
up what the pump adds, with the pump's measured step response in the model's L(s). The output
devices need self-cascodes for their output resistance at 125 C. The pair's 32 fins load the hold
nodes eight times as much as today's 4, which the sampler's sizing must take (R31). And the model
bench's relock with a pump curve that saturates at 67 mV, a tanh stand-in for such a pump, was
1008 ns at ss against 1 µs, so the coarse path of R35 belongs to that attempt.
