# offset: a deck run again on the second option set puts its seeds' zeros 0.4 ps late

## What was run

The offset bench ran at tt with `--check` on the committed blocks while its search was being
changed (doc/notes/offset-search-from-shape.md). Two of its transient decks did not finish on
spicerun's first option set (`rshunt=1e9`) and ran again on the second (`rshunt=5e8`), as the
bench's note line said: `n28_pass1_g0` and `n20_check_g1`.

## What went wrong

Every seed in those two decks came out wrong by about the same amount. The six seeds of
`n20_check_g1`, each placed on its zero, read -1.2 to -4.8 nA where the seeds of the other check
decks read within 1.2 nA of zero. The seeds of `n28_pass1_g0` (5, 7, 9, 13, 17 and 18) missed their
zeros by 0.10 to 1.19 ps in the later check, against 0.04 ps at most for the others that took two
points.

## Cause

The node shunts bias the pump's mean current. The deck `n20_check_g0`, which had finished on the
first set, was run again by hand with `rshunt=5e8`. Its seven seeds read 2.7 to 3.6 nA less, which
moves a zero about 0.4 ps later at tt.

| seed (N = 20) | rshunt 1e9, nA | rshunt 5e8, nA | change, nA |
|---|---|---|---|
| 1 | 5.12 | 2.05 | -3.07 |
| 4 | 5.14 | 1.89 | -3.25 |
| 7 | 5.28 | 2.62 | -2.66 |
| 11 | 6.38 | 3.17 | -3.21 |
| 14 | 4.34 | 1.37 | -2.96 |
| 17 | 5.09 | 1.51 | -3.58 |
| 20 | 4.97 | 2.08 | -2.89 |

So a deck that falls back to the second option set moves all of its seeds against the rest, and
the shape and the search then mix points of both. If the bias falls with the shunt's conductance,
the first set's 1 GOhm also moves every zero by a similar amount against no shunt. That was not
run.

The same fall-back happens in the static decks. In the run at ff after the change, the static deck
`static_c7_2` (the pump at N = 20's code for four instances) and one oscillator run of the trim ran
on the second set.

## Fix

None yet. The option sets belong to `bench/spicerun.py`, which every bench shares. The run that
measures the new search's cost and accuracy had no deck on the second set. A deck of the offset
bench that needs the second set should run every deck of that corner on it, or the bench should
take a smaller shunt's bias out by a run at both. That stays open in signoff/pending.
