# vco attempt: slvt nmos inverters, and the bias slope that ss and ff disagree on

This is the third of three attempts at the rows vco_kvco_chord and vco_drift. The second
(vco-attempt-slvt-ring.md) met the chord at every corner in scratch decks, read 6.4 % on the vco
bench at ss, and lost the drift. This one goes halfway: only the nmos of each inverter is slvt.

## What changed

Against today's spice/vco.sp (the candidate is not in the repository):

| device | today | attempt | why |
|---|---|---|---|
| Ninvn0..2 | nmos_lvt, 400 fins | nmos_slvt, 400 fins | a faster pull-down at ss, so the starving devices set more of the delay |
| Nsink (new) | | nmos_slvt, 4 fins, deg to vss, gate on ref | keeps Nfold out of weak inversion at the foot (vco-attempt-vtoi-foot-sink.md) |
| Ndeg | 48 fins | 24 fins | drain room for Ndeg at the top of the range |

The block has 91 devices.

## What the vco bench printed

The kept vco bench (bench/vco.py) through the development harness, with the candidate in place of
spice/vco.sp in the netlist, 2026-12-20, at each corner's own temperature:

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 4.365 | 4.475 | 4.141 |
| fmax_ghz | 9.366 | 8.701 | 9.688 |
| overlap_pct | 570 | 458 | 601 |
| tuning_pct | 13.09 | 9.97 | 15.51 |
| band_step_max_pct | 4.19 | 3.82 | 4.71 |
| kvco_chord_err_pct | 4.71 | 7.61 | 1.61 |
| kvco_6g_ghz_per_v | 4.85 | 4.20 | 5.14 |
| drift_pct | 1.95 | 3.32 | 2.60 |

Today's block gave 5.36, 9.27 and 15.38 % of chord error and 0.63, 2.89 and 1.32 % of drift.

## Why it falls short

The chord error falls at every corner, and the sag at the foot is gone at ff. It stays above 6 % at
ss, where the local Kvco still drops to 0.92 of the chord at vdd - 0.18 V. The scratch deck read 5.8
% near 6 GHz, so the bench reads about 2 % more than the scratch deck at ss.

The drift grows at ss from 2.9 to 3.3 %, and at ff from 1.3 to 2.6 %, where the band now falls by
2.2 to 2.6 % for +5 % vdd. At ss the worst point is -40 C at nominal supply, where the band runs 3.3
% faster than at 125 C, while the supply slope there is nearly flat. The bias needs a current that
rises with temperature at ss and not at ff. The DC currents at vdd/2 of each bias, applied to this
ring's drift points from the scratch deck, predicted:

| bias | tt | ss | ff |
|---|---|---|---|
| as above | 2.0 % | 3.3 % | 2.6 % |
| Rref 10 kOhm | 1.6 % | 0.6 % | 4.1 % |
| Rref 10 kOhm, Rsupply 25 kOhm | 1.4 % | 0.9 % | 4.2 % |
| Rref 12 kOhm, Rsupply 20 kOhm | 2.3 % | 2.6 % | 5.8 % |

Every slope that takes ss under 2.5 % moves ff's band up by 2.6 to 4.9 % at 125 C, because at ff the
band's own slope with temperature is already small. Along the line between the first two rows the
best is about 2.9 % at ss and ff together.

## What is left

The drift needs a temperature slope of the ring current that depends on the process: about 5 % more
rise from -40 to 125 C at ss, and none at ff. The chord at ss needs a ring that follows its current
more closely at the top of the range (the second attempt) without its drift. A current set by the
threshold of a device (its vgs over a resistor) carries the process, so a share of it is the next
thing to try. None of that was run.

Not adopted: spice/vco.sp is unchanged.
