# pfd: helper leaked onto vctl with en = 0 at ss

What was run: `bench/pump.py`, whose helper figures hold the pfd's out at 0.18 V, vdd/2 and
vdd − 0.18 V with en = 0 while ref (refbuf's clk) and fb toggle at 250 MHz.

## What went wrong

With en = 0 the first-cut helper put 2.34, 1.75 and 1.14 nA into out at ss (125 °C), against
1 nA allowed (architecture, pfd row). With en = 0 each switch only had its gate off. The far side
of the UP switch floated at the off pmos mirror's level, and the DN sink stayed biased, so the far
side of the DN switch sat at 0 V. Both switches then leaked with Vgs = 0, and at 125 °C the pmos side
won.

## Fix

en = 0 now also cuts the DN sink's gate from ib (a transmission gate and a pull-down, as the pmos
diode already had), pulls the UP switch's far side (pu) to vss and the DN switch's far side (ndr)
to vdd. Each switch is then reverse biased, with its gate beyond its source by 0.18 V or more. The
switches and the refd replica are unchanged, and no DC current flows through the new gate switch.
The block has 119 devices instead of 112.

A single minimum rvt device as that gate switch was tried first. It left the sink's gate on a
high resistance, the DN switch's drain kicked it up at each pulse, and the DN current rose from
62 µA to 88 µA at tt. The slvt transmission gate restores it.

| helper with en = 0, into out (nA) | 0.18 V | vdd/2 | vdd − 0.18 V |
|---|---|---|---|
| first cut, ss | 2.34 | 1.75 | 1.14 |
| repair, ss | −0.04 | −0.10 | −0.20 |

The helper with en = 1, out at vdd/2, charge a cycle against fb's offset from refd:

| figure | tt first cut | tt repair | ss first cut | ss repair | ff first cut | ff repair |
|---|---|---|---|---|---|---|
| UP current (µA) | 60.6 | 60.6 | 49.8 | 49.8 | 67.5 | 67.5 |
| DN current (µA) | 61.7 | 61.7 | 55.3 | 55.3 | 66.2 | 66.2 |
| refin to refd (ps) | 97.9 | 97.9 | 131.7 | 131.7 | 74.8 | 74.8 |
| charge, fb 250 ps early (fC) | −15.4 | −15.8 | −13.4 | −13.7 | −17.0 | −17.4 |

The dead zone's ends fall between the same offsets of the bench's 10 ps grid before and after. A
DN pulse outside the dead zone now carries 0.2 to 0.4 fC more, about 5 ps of the helper current,
which has not been traced. The grid is too coarse to place the dead zone's ends within a few ps.
