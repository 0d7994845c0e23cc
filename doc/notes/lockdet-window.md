# lockdet: window off centre, then too wide at ss

What was run: scratch/b_lk.py (refd and fb ideal 250 MHz clocks, fb offset stepped each
reference cycle, lk read 3.5 ns after each refd rise) at tt, ss and ff.

Failure 1: with the window delay as one inverter + the pfd's RC stage (60k) + two inverters on
both the clock and the data side, the window at tt was -45..-40 ps to 60..70 ps: centred about
+11 ps. Cause: an inverting TSPC flop samples later than its clock edge (its first stage can
still be pulled down after the clock rises), so both edges move late by the same amount.
Fix: two inverters on each data input (fb and fb delayed by w) ahead of the flops; the window
at tt became -46..-42 to 42..46 ps.

Failure 2: the window at ss was wider than 58 ps on the early side (w must stay <= 56 ps);
ff was 34..38 ps. Cause: four of the window's stages were plain inverters, which spread 1.95 x
over corners. Fix: the window delay is now one RC stage that pulls down through R (48k x
res_scale) and one inverter. Result: w = 50..54 ps (ss), 42..46 ps (tt), 34..38 ps (ff) on
both sides.
