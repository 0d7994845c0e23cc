# The core loop on behavioural blocks (N = 24, tt)

Run: `make behavioural CORNER=tt` (bench/behavioural/run.py, no swaps), 2026-12-20.

Blocks: ideal T/H switches (500 Ohm, 20 fF) on an ideal inverter, a switched VCCS pump of
Gm = 1.05 uS, the filter R = 8 kOhm, C1 = 10 pF, C2 = 0.5 pF, and a phase-integrating ring of
2.6 GHz/V whose sampled slope is 0.3 V/rad (the architecture's loop budget). Free run 6.000 GHz;
started with the ring 20 ps early against the first sampling edge; reference 10 ps later at 250 ns;
600 ns of trap with a 3.3 ps maximum step (183,610 time points, 4 s).

| figure | value |
|---|---|
| locked (24 ring cycles every reference period, drift < 1 ps, spread < 3 ps over the last 32 periods) | 1 |
| ring edge against ck rising, in lock | -9.32 ps |
| drift / spread over the last 32 periods | 0.18 ps / 0.26 ps |
| step response peak (10 ps reference step) | 117.6 % of the step |
| settled to within 10 % of the step | 142 ns after the step |
| spurs on p0 (250 / 500 MHz) | -104 / -110 dBc (numerical floor of the ideal loop) |

What it shows:
- The lock point sits 9.3 ps before ck: the T/H's own RC (500 Ohm x 20 fF = 10 ps) delays the
  held value, so the zero of the sampled characteristic moves by that much. The transistor sampler
  has the same kind of offset, which the offset bench will measure from ck.
- The peak of 117.6 % matches the 1.8 dB of closed-loop peaking that L(s) of the architecture gives
  for these values (unity gain 6.4 MHz, phase margin 62 degrees, -3 dB at 9.8 MHz, from the same
  L(s) evaluated with NumPy). The slow tail after the peak is the filter zero at 2.0 MHz.
- R, C1 and C2 stay at the architecture's values and the pump's Gm target at 1.05 uS at code 8.
  What the transistor blocks give against this loop's gain is in doc/notes/loop-gain-spread.md.

First failure on the way: the first deck had the A switch driven by ck, so A tracked while its pump
was on and the loop drifted open (psi stayed at 20 ps). Cause: the sw element conducts when its
control is high. Fix: A's switch is driven by ckb (A tracks while ck is low), B's by ck.
Second: a DC operating point failed (singular matrix at the phase integrator and at the hold
nodes) so the deck started from a wrong state; fix: 1 TOhm across the integrator with .ic at 0,
and a 1 GOhm off resistance in the switches.
