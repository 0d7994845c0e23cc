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
after trim to x1.37). At code 8 the closed transistor loop locked at tt and ff and was still
settling at ss 350 ns after the step (doc/notes/loop-bench-first-runs.md). Even the codes a trim
would pick from the ring gain (3 at tt, 15 at ss, 0 at ff) leave the product at about 0.87, 0.52 and
2.15 of the budget's: still outside x1.37.
