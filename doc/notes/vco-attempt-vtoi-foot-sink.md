# vco attempt: a sink under the follower for the foot of the V-to-I

This is the first of three attempts at the rows vco_kvco_chord and vco_drift on the ring of
vco-redesign-drift-and-kvco.md. It changes the V-to-I only and leaves the ring as it is.

## What was run

You will find no kept deck for the figures in this note. They come from scratch decks in the
helper's run folder, 2026-12-20, on a copy of the block:

- a DC sweep of vctl on the vco and the bias block, with current meters on the tuning copy (Nfoldc)
  and the fixed copy (Nsumc), at each corner's own temperature and at the nine drift points;
- the ring's frequency against its summed current, taken from today's vco bench runs at the band
  near 6 GHz, so that a new V-to-I on the same ring gives a predicted local Kvco.

On today's block this prediction gives 5.6, 9.9 and 15.5 % against the chord at tt, ss and ff, where
the vco bench printed 5.4, 9.3 and 15.4 %.

## What the sweep showed

The V-to-I's own slope, as a share of its chord slope, is lowest at the foot of the range:

| corner | slope at 0.18 V | at vdd/2 | at vdd - 0.18 V |
|---|---|---|---|
| tt | 0.856 | 1.005 | 1.059 |
| ss | 0.878 | 1.004 | 1.063 |
| ff | 0.686 | 1.009 | 1.090 |

At 0.18 V the resistor's current is close to Ndeg's held current, so Nfold carries only 1.9 uA at tt
and 0.36 uA at ff, and the follower loses gain in weak inversion. At -40 C the slope at the foot
falls to 0.15 at ss and 0.53 at tt, outside the rows but a hazard for lock in the cold. The ring's
slope df/dI falls from the foot to the top of the range by 20 % at tt, 26 % at ss and 16 % at ff, so
a V-to-I whose slope rises a little is what the ring wants.

## What changed

- Nsink, an slvt nmos of 4 fins from deg to vss with its gate on ref, sinks a fixed 1 to 2 uA. Nfold
  then carries at least that current at the foot and stays out of deep weak inversion.
- Ndeg went from 48 to 24 fins, which lowers deg and gives Ndeg more drain room at the top.

## Result (predicted, ring unchanged)

| corner | chord error | local Kvco at the band near 6 GHz |
|---|---|---|
| tt | 6.0 % | 4.40 GHz/V |
| ss | 9.9 % | 3.72 GHz/V |
| ff | 0.9 % | 4.78 GHz/V |

The sag at the foot is gone at ff, and tt sits at the limit. At ss the local Kvco still falls to
0.90 of the chord at vdd - 0.18 V, because that curvature belongs to the ring and not to the V-to-I.
The change does not touch the drift, which stays at 2.9 % at ss. A larger sink (8 fins, with Ndeg at
48 fins) removes the foot everywhere and gives 10.2, 12.8 and 11.0 % at tt, ss and ff, because the
ring's falling df/dI is then uncorrected.

Not adopted: spice/vco.sp is unchanged. The sink is kept in the next two attempts.
