# Loop: make loop failed on a row its whole run did not measure

## What was run

You ran `make loop` at tt and at ss on 2026-12-20, from clean clones of commit 6349c80, one core
each. Both whole 600 ns runs locked (README, Results).

## What went wrong, and the cause

Both ended with `make` reporting an error. `make loop` runs the loop bench through `signoff sim`,
which judges every row of that bench, and the row model_match reads model_error_pct. Only the
bench's CI mode printed that figure, from its settling run. The whole run printed none, so the row
counted as not measured and `signoff sim` exited non-zero after a run that had worked.

## Fix

The whole run now prints model_error_pct itself (`whole_model_error` in bench/pll.py). It
compares model/loop.py with the ring's phase from the first reference edge on, the start's offset
and the 10 ps reference step both in the model, as the CI mode does for its settling run. Kpd Gm is
the slope of each period's mean pump current against the ring phase from the step on. Before the
step the acquisition swings far past the detector's linear range, and over the whole run the slope
read 0.137 uA/rad at tt against 0.219 after the step. Kvco comes from the oscillator run's curve at
the run's last control voltage.

Two tests in tests/test_pll.py hold it: a run made from the model reads back within 3 %, and the
same run judged with Kvco halved or doubled misses by more than 15 %. Replayed on the saved
waveforms of the two runs above, with the loop bench's fitted Kvco of the CI rehearsal in place of
the oscillator curve, the comparison gave 6.0 % at tt and 17.7 % at ss, against a limit of 20 %.
`make loop` itself has not been run again since.
