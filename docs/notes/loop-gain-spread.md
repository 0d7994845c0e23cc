# The first cut's loop gain spreads far beyond what the gain trim can take back

The loop gain is Kpd x Gm x Kvco (the architecture's loop budget): 0.3 V/rad x 1.05 uS x 2.6 GHz/V
in the behavioural loop. The first-cut blocks give, per corner:

| corner | Kpd (V/rad) | Gm in use at code 8 (uS) | Kvco at 6 GHz (GHz/V) | product against the behavioural loop |
|---|---|---|---|---|
| tt | 0.265 | 1.04 | 3.67 | 1.23 |
| ss | 0.206 | 0.84 | 1.54 | 0.33 |
| ff | 0.329 | 1.37 | 6.74 | 3.70 |

Sources: Kpd and Gm from the sampler's and the pump's first-cut decks (scratch/, see the spice/sspd.sp
and spice/cp.sp headers); Kvco is the secant slope that the loop bench's oscillator run printed
(`kvco_ghz_per_v`, make loop CORNER=tt|ss|ff, 2026-12-20) in the band it locked in (tt band 8, ss
band 5, ff band 9).

The spread is x11 from ss to ff, mostly the ring's gain (x4.4) and the sampler's slope (x1.6). The
16 pump codes span 1.06^15 to 1.08^15, about x2.4 to x3.2, so the gain trim of stage 2 cannot bring
the bandwidth into 7 to 14 MHz at every corner with these blocks (design review R2 sets the spread
after trim to x1.37). The closed transistor loop still locks at all three corners at code 8 (loop
bench), but its bandwidth is far from the window at ss and ff.

What to change (stage 2, with the model that will measure it): a V-to-I in the vco whose gain does
not collapse with headroom at ss and rise at ff (the block's note vco-vtoi-headroom.md), a Kpd that
follows a ratio rather than the tap's drive (sspd-kpd-corner-spread.md), and a gain trim that
measures the whole product (the plan's trim measures Kvco only).
