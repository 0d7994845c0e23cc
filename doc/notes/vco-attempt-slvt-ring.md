# vco attempt: slvt inverters in the ring

This is the second of three attempts at the rows vco_kvco_chord and vco_drift. The first
(vco-attempt-vtoi-foot-sink.md) showed that the fall of the local Kvco towards the top of the range
at ss comes from the ring, whose frequency follows its current less and less as the current rises.

## What was run

Scratch oscillator decks in the helper's run folder, not kept, 2026-12-20: the vco with the bias
block and four tap inverters, at the band near 6 GHz (tt band 9, ss band 7, ff band 8). One run
steps vctl through the vco bench's slope grid at the corner's own temperature (1.5 ps steps, about
six periods a point), and single runs give the nine drift points. On today's block these decks read
5.3, 7.9 and 16.7 % against the chord at tt, ss and ff (the bench's same bands: 5.4, 8.6 and 15.0
%), and 3.0 % of drift at ss (bench 2.9 %).

## What changed

- The six inverter devices went from lvt to slvt (400 fins each). At 0.665 V and 125 C the lvt
  inverters take a large share of each stage's delay, so the starving devices set less of it.
- The V-to-I of the first attempt (Nsink of 4 fins from ref, Ndeg of 24 fins) takes off the foot.

## Result in the scratch deck

| corner | chord error | tuning down / up | Kvco at 6 GHz | drift | power |
|---|---|---|---|---|---|
| tt | 3.0 % | 15.0 / 14.7 % | 5.33 GHz/V | 4.1 % | 2.13 mW |
| ss | 4.0 % | 11.7 / 11.2 % | 4.80 GHz/V | 6.3 % | 1.64 mW |
| ff | 3.4 % | 16.7 / 17.2 % | 5.55 GHz/V | 3.8 % | 2.94 mW |

Power is the supply power of the vco and the bias block in the scratch deck (today's block: 1.83,
1.39 and 2.55 mW).

In the scratch deck the local Kvco holds within 4 % of the chord at all three corners, and the
per-band tuning grows at ss from 8.8 to over 11 %.

## What the vco bench printed at ss and ff

The kept vco bench (bench/vco.py) through the development harness, with the candidate in place of
spice/vco.sp in the netlist, at each corner's own temperature, 2026-12-20:

| figure | ss | ff |
|---|---|---|
| fmin_ghz | 4.533 | 4.123 |
| fmax_ghz | 8.972 | 9.847 |
| overlap_pct | 514 | 659 |
| tuning_pct | 11.03 | 16.62 |
| band_step_max_pct | 3.77 | 4.68 |
| kvco_chord_err_pct | 6.40 | 2.90 |
| kvco_6g_ghz_per_v | 4.56 | 5.40 |
| drift_pct | 6.38 | 3.81 |

The bench was not run at tt for this candidate.

At ss the bench reads the chord error 2.4 % higher than the scratch deck, on the loads in use. So
the slvt ring alone still leaves ss just above 6 %, where the local Kvco falls to 0.94 of the chord
at vdd - 0.18 V. The drift is much worse. With strong inverters the ring is starved at every corner,
so its frequency follows I/(C vdd):

- it falls with the supply at tt and ff (2.3 and 3.3 % for +5 % vdd), which Rsupply no longer
  covers;
- at a fixed current it slows by about 8.5 % from -40 to 125 C at ss, against about 5 % with lvt
  inverters. vco-varactor-and-bias-temperature.md traces that slowing to the varactors' load, which
  grows when hot. A starved ring shows it in full (not isolated by a run of its own here).

The scratch deck also showed two settings that were not kept. With the sink at 8 fins the local Kvco
falls by 8 to 11 % over the range. With Nfold and Nfoldc at l = 20 nm, whose stronger channel-length
modulation makes the copy rise with vctl, it rises by 10 % at ss and 53 % at ff.

## Why it fell short

A bias that is more proportional to absolute temperature fixes ss and breaks ff. With Rsupply at 20
kOhm and Rref at 12 kOhm the predicted drift (the DC currents at vdd/2 on the same ring) was 0.8 %
at ss, 2.7 % at tt and 6.4 % at ff. At ff the ring at a fixed current barely slows when hot, so the
extra slope of the current moves the band up by 4.8 % at 125 C. The ring's own temperature slope
differs by process, and the bias cannot follow that with one slope.

Not adopted: spice/vco.sp is unchanged. Power at ff also rises by 15 %.
