# sspd: Kpd does not fall as 1/f over N

## What was run

The sampler bench, bench/sampler.py, at N = 20, 24 and 28, tt, ss and ff, for the first cut and
for the repaired block, with the ring at each N's band and control voltage.

## What went wrong

Kpd x Kvco must hold within +-8 % over N = 20 to 28, and Kvco grows about as f. Kpd instead stays
nearly flat over N, so Kpd x N, which stands for Kpd x Kvco, spreads by more than the target.

| corner | block | Kpd at N = 20 / 24 / 28 (V/rad) | Kpd x N, 28 against 20 |
|---|---|---|---|
| tt | first cut | 0.207 / 0.202 / 0.188 | x 1.27 |
| ss | first cut | 0.166 / 0.155 / 0.145 | x 1.22 |
| ff | first cut | 0.247 / 0.236 / 0.224 | x 1.27 |
| tt | repaired | 0.235 / 0.238 / 0.226 | x 1.34 |
| ss | repaired | 0.211 / 0.202 / 0.194 | x 1.29 |
| ff | repaired | 0.252 / 0.248 / 0.242 | x 1.34 |

The ring's own edge at the mid-supply crossing, per radian, is 0.421 / 0.436 / 0.414 V/rad at tt
for N = 20 / 24 / 28, so the ring's edge in radians does not change with N either.

## Cause

A switched-capacitor band slows the ring by loading its nodes, so the edge in V/s falls with f
and the edge per radian of the ring stays the same. A sampler that follows the ring's edge then
gives Kpd in V/rad that does not depend on f. Kpd proportional to 1/f needs a slope fixed in V/s,
which is a fixed time constant. On this kit only the reference period is fixed. Any R times C
spreads by x 0.64 to x 1.44 over the corners, and a device's gm over C spreads further, so a slope
fixed in V/s would break the +-8 % over corners at a fixed N.

## Fix

None in the sampler. Both targets together need a time base from the reference, for example a
ramp whose current a switched-capacitor loop sets against the reference period. The trim table's
N index can take out the growth of Kpd x Kvco with N instead, as the architecture's trim already
indexes the table by N. Then the codes must span Kvco's spread over corners times x 1.3 to x 1.4
over N.
