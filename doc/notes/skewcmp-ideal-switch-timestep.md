# skewcmp bench: an ideal switch stopped the offset run

What was run: the offset deck of bench/skewcmp.py at tt, with the ideal held inputs made of an
ngspice voltage-controlled switch (sw model, no hysteresis) from each ideal source to its hold
capacitor.

What went wrong: ngspice stopped with "timestep too small" at a clock edge, naming the switch.

Cause: the sw model changes its resistance abruptly at its threshold, and the solver cannot
step across it.

Fix: each held input is a B-source conductance of 1 / HOLD_RON that falls smoothly over 20 mV
of its clock. Its on-term also holds for the first 0.25 ns, so the run starts with every held
node at its value and not at a level left by the operating point.
