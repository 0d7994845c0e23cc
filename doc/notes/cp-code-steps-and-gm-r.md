# cp: code steps too small, mirror errors in weak inversion

What was run: `bench/pump.py` at tt, ss and ff, with the first-cut pump and with its repair. It
drives the pump from refbuf as in use and prints Gm for all 16 codes at vdd/2, the offset at
0.18 V, vdd/2 and vdd − 0.18 V, and the power.

## What went wrong

The first cut stepped 1.064 to 1.082 × a code and spanned ×2.83 (tt). Design review R8 asks for
every step within 1.10 to 1.12 × and a span of at least ×4.2. The decode was a coarse thermometer
times a fine binary, added up in fins. A binary pair of fingers cannot give three fine steps of
1.10 to 1.12 × in a row, because the third step is then at most 1.0976 ×.

Two kinds of error also showed up once the steps had to hold within 1 %.

- The mirrors run in weak inversion, at a few nA a fin. There a drain-induced threshold shift turns
  into a current error of about ΔVth / (n·Vt). A stack of two l=40n devices still moved 4.7 % from
  0.2 V to 0.5 V of drain voltage, and a single l=80n device moved 8.7 %. The vap side's turnaround
  sits about 0.25 V higher than its diode. That gave the pump a fixed offset of 13 % of its output's
  standing current, about 10 nA at code 8.
- Steps that switch a diode's fins, or that move a diode's voltage, came out up to 0.8 % short with
  plain l=40n devices.

## Fix

- Each code bit now multiplies Gm by its own factor. The two smaller factors switch a diode's fins
  (g1 on dl and dr, 74 to 60 fins; g2 on xl and xr, 108 to 71 fins) and the two larger ones add output
  fins (g3 on the first mirror, 16 to 37 fins; g0 on the output, 9 to 10 fins). Every nominal step is
  1.109 to 1.111 ×, and no decode logic is needed beyond four inverters.
- Every mirror device after the input pairs is a self-cascode, a slvt device over an rvt one on one
  gate. It moves 0.6 % from 0.18 V to 0.5 V of drain voltage.
- The tails carry 4 µA a side instead of 2 µA, and rdeg is 65 kΩ instead of 46 kΩ. The input
  devices' 1/gm is then a smaller share of 1/Gm, so Gm follows 1/R more closely.
- The tails take their bias straight from a 40-fin ib diode in weak inversion, and one source
  switch opens diode and tails in power down. This replaced a re-mirror of six devices.

The block has 84 devices instead of 111. Code 8 is nominal (1.04 µS at tt).

| figure, code 8 at vdd/2 unless named | first cut tt | ss | ff | repair tt | ss | ff |
|---|---|---|---|---|---|---|
| least step | 1.062 | 1.062 | 1.062 | 1.109 | 1.108 | 1.109 |
| greatest step | 1.079 | 1.078 | 1.080 | 1.111 | 1.111 | 1.111 |
| span, code 15 over code 0 | 2.83 | 2.82 | 2.83 | 4.81 | 4.80 | 4.81 |
| Gm (µS) | 1.184 | 0.952 | 1.515 | 1.039 | 0.865 | 1.278 |
| Gm·R against tt | 1 | 0.965 | 1.023 | 1 | 1.000 | 0.985 |
| Gm from 0.18 V to vdd − 0.18 V, spread (%) | 1.2 | 0.8 | 2.2 | 0.2 | 0.4 | 0.1 |
| offset at 0.18 V (nA) | 11.7 | 11.0 | 13.4 | 1.3 | 5.6 | 0.8 |
| offset at vdd/2 (nA) | 5.2 | 5.5 | 4.8 | 0.1 | 3.6 | −0.1 |
| offset at vdd − 0.18 V (nA) | −0.8 | 0.4 | −3.2 | −0.8 | 2.0 | −0.8 |
| into out with pd = 1 (nA) | 0.43 | 1.81 | 0.46 | 0.36 | 2.02 | 0.33 |
| power (µW) | 16.9 | 15.0 | 18.7 | 15.5 | 13.6 | 17.1 |

The offset at ss is the largest that is left, 5.6 nA at 0.18 V, about half a picosecond of static
phase. Its source has not been traced. Leakage at 125 °C is the likely one, since the current
into out with pd = 1 is also largest there.
