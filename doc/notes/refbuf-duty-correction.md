# refbuf: no duty-cycle correction; what a refin duty error does

What was asked: hold the ck and ckb rising edges half a reference period apart within about 2 ps
for a refin duty of 45 to 55 %, for example with an integrator of the duty error that moves one
edge of a current-starved stage.

What was built: none. The rising edges of ck and ckb are made straight from the rising and falling
edges of refin, so a duty error of refin moves ckb's rising edge against ck's one for one.

Measured (scratch/rb_tt.sp with duty = 0.51 and 0.55, tt): ckb rising - ck rising - 2 ns =
+41.0 ps at 51 % and +201.0 ps at 55 %, against +1.0 ps at 50 %: 40.0 ps per 1 % of refin duty.

Why it was not built in the time: besides the time, an integrator that compares the averages of ck
and ckb sees 14 mV of difference per 1 % of duty (0.35 mV per ps of spacing error at 0.7 V). To hold
2 ps its comparator must have under 0.7 mV of offset; with the project's mismatch (15 mV / sqrt(nfin)
per device) even 20-fin input devices give about 4.7 mV sigma for the pair, that is about 13 ps
sigma of spacing error, worse than the uncorrected chain. A correction that holds 2 ps under
mismatch needs a sensing gain well above this (for example a phase detector between ck rising and
ckb rising against a half-period delay reference), or offset cancellation. Not simulated.
