# refbuf: cross-coupled keeper on the phase splitter broke the ff operating point

What happened: the first refbuf had a weak cross-coupled inverter pair between r and rb to align
their edges. With it, the ff deck (scratch/rb_ff.sp, 0.735 V, -40 C) failed at the operating
point (gmin and source stepping failed), while tt and ss ran.

Cause: the keeper is a latch; at -40 C on ff its loop gain is high and the operating-point search
did not converge on the state the drivers set.

Fix: the keeper was removed and the skew was set instead by the size of the always-on pass gate
(pmos 2 fins, nmos 1 fin). Measured ck-to-ckb rising spacing minus 2 ns, 50 % refin duty:
+1.0 ps tt, +0.8 ps ss, +0.8 ps ff.
