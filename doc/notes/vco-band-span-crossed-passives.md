# vco: the bands missed 5.0 and 7.0 GHz with the passives crossed against the transistors

## What failed

The vco bench ran only at the three corners, which pair slow transistors with R and C at +20 % and
fast ones with -20 %. The specification's ranges also allow the crossings. At those, the band table
of the vco bench (signoff sim, development runs of 2026-12-23 on the ring as it stood) gave:

| transistors, supply, temperature, R and C | band 15 at 0.18 V | band 0 at vdd - 0.18 V |
|---|---|---|
| ss, 0.665 V, -40 C, x0.8 | 5.870 GHz | 10.947 GHz |
| ss, 0.665 V, 125 C, x0.8 | 5.474 GHz | 9.910 GHz |
| tt, 0.7 V, -40 C, x0.8 | 5.179 GHz | 10.724 GHz |
| ff, 0.665 V, -40 C, x1.2 | 3.062 GHz | 6.876 GHz |
| ff, 0.665 V, 125 C, x1.2 | 3.182 GHz | 7.083 GHz |

So N = 20 could not lock with slow or typical transistors and R at -20 %, and N = 28 only just
reached 7.0 GHz with fast transistors at the low supply and R at +20 %.

## Cause

Two things set the ring's frequency, and they spread apart.

- The ring's current comes from Rref, Rsupply and Rtune, so it follows 1/R. Between R at -20 % and
  +20 % it moves by 1.5, and the frequency by about 1.33.
- The ring's load is gate oxide: the inverters and the MOS varactors. The kit's corners change the
  oxide (eot 1.25, 1.0 and 0.75 nm at ss, tt and ff). A 96-fin slvt varactor, switched on, takes
  11.1, 14.4 and 19.5 fC over a swing from 0 to 0.665 V at ss, tt and ff (a scratch ramp deck at
  -40 C). At the same current, a scratch operating-point deck gave 125.5 uA in the footer diode at
  ss and 123.5 uA at ff (R at +20 %, 0.18 V, -40 C), where band 15 ran at 4.45 and 3.06 GHz.

The corners pair the two so that they cancel (slow oxide with high R, fast oxide with low R). The
crossings add them, and band 15 at 0.18 V moved by 1.92 between ss with R at -20 % and ff with R at
+20 %, against a span of the bank and the tuning together of 1.87 to 2.25.

## Fix

The bank now spans that spread. Each code has twice the varactor (24, 48, 96 and 192 fins a node),
the fixed load went from 72 to 40 fins, and the band line buffers doubled with their cells. The
fixed load sets band 0 at the slow crossing and the bank sets band 15 at the fast one, as scratch
oscillator runs at the four crossings chose from 1.3 to 2.2 times the bank and 0 to 72 fins. The
ring, its bias and the current at the lock point are unchanged, so a band that runs at 6 GHz near
mid-range carries about the load and the gain that it carried before (the band near 6 GHz at
tt: 4.484 GHz/V).

The vco bench after the fix (signoff sim vco at tt, ss and ff, development runs of 2026-12-23):

| transistors, supply, temperature, R and C | fmin | fmax | band overlap | largest step |
|---|---|---|---|---|
| ss, 0.665 V, -40 C, x0.8 | 4.4117 GHz | 11.5107 GHz | 218.24 % | 7.97 % |
| ss, 0.665 V, 125 C, x0.8 | 4.0950 GHz | 10.4571 GHz | 127.86 % | 7.98 % |
| tt, 0.7 V, -40 C, x0.8 | 3.8359 GHz | 11.5402 GHz | 267.74 % | 9.10 % |
| ff, 0.665 V, -40 C, x1.2 | 2.2241 GHz | 7.5655 GHz | 152.32 % | 10.78 % |
| ff, 0.665 V, 125 C, x1.2 | 2.3152 GHz | 7.7972 GHz | 141.88 % | 10.81 % |

At the corners' own conditions the rows that held still hold: tuning 12.14 / 8.82 / 13.98 %, drift
0.594 % at tt and 1.289 % at ff, Kvco against the chord 5.65 % at tt. The two that were pending
moved little (drift 2.882 % at ss, chord 9.66 % at ss and 15.38 % at ff).

The cost is the step. Binary weights span only 1 + 15 times the top step, and the bank spans 2.61
at ff with R at +20 % (band 0 over band 15 at mid-range), so the top step is 9.4 % at tt and 10.8 % at ff, against the 6 % of design review
R3. Per-band tuning is 8.8 % or more at every corner's own conditions (6.2 % at ss with R at -20 %
and 125 C), so a band's range still overlaps the next by 128 % of a step or more. A decoded bank
with geometric steps would bring the step to about 6.6 % and is not built.

## Two bench mends found on the way

- A chord run of the vco bench starts with 1.5 ns of settling instead of 0.9 ns. With 0.9 ns the
  band at 7 GHz read 1e-4 low at vdd - 0.18 V, which moved the local Kvco against the chord from
  5.43 to 6.10 % at tt; standalone runs of that band with 1.5 and 2.0 ns agree within 0.01 %.
- spicerun tries a third option set that solves with KLU. The oscillator deck of band 0 at tt,
  -40 C with R at -20 % found no operating point on either earlier set, nor with more gmin or
  source steps, and converged with KLU. Other solver options left alone and small changes of the
  .ic converged as well, so the failure is the Newton path's, not the circuit's.

## A logic case whose premise the wide bank broke

The logic bench's case ring_off_band pulled the ring 20 % slow after the trim at N = 20 and
expected acquire to time out into a second band search. On the widened bank the CI rehearsal of
2026-12-23, 15:36 UTC (.ci/run on a clean clone of 7e4d4d0) failed it twice: band 8 at tt reaches
6.37 GHz with vctl at the rail in the model, so the ring pulled to 0.8 still met 5.0 GHz there and
the model locked in the same band at vctl 0.668 V, outside the usable range. The logic did what it
should for that ring. The case now pulls the ring by its band's own reach, so that the band meets
0.9 of the target with vctl at the rail (a pull to 0.706 at tt), and the re-search runs at tt, ss
and ff. That the model locks with vctl above vdd - 0.18 V when the pump allows it stays open under
design review R3.
