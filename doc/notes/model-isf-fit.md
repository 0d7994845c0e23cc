# Model: the ring's impulse sensitivity came out noisy from a fit that extrapolated

Run: bench/model.py at tt through the development harness, 2026-12-20, the ring's impulse
sensitivity run (bench/noise.py, 20 kicks of 1 fC into p0 of the ring at 6 GHz, 7 cycles apart).

The crossing intervals of p0 were clean: the period held within 10 fs between kicks, and each kick
moved the next crossing by a smooth function of its phase, from -1.05 ps just before p0's rising
crossing to +0.54 ps near its falling one. The sensitivity that model/noise.py made of them jumped
from one kick to the next, one point by 1.6e14 rad/C against a peak of about 3e13.

Cause: isf_from_crossings fitted a line t = a + T m to the four settled crossings between two kicks
and compared the intercepts a at m = 0, some 300 cycles away. A slope error of a few femtoseconds on
four points, times 300 cycles, is a picosecond, as large as the kick's own step.

Fix: the period T is now the median interval of the whole run, and each stretch between kicks gives
only its mean offset from t = T m, so the step is the difference of two offsets a few cycles apart.
On a synthetic ring with known steps the function now returns them to within 1e-9 of their size.
