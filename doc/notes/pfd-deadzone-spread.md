# pfd: dead zone from a gate chain spread too far over corners

What was run: scratch/b_pfd.py (pfd alone, ideal refd-shaped fb steps of -100..+100 ps,
out held at 0.35 V, helper charge per reference cycle) at tt, ss and ff.

Failure: with the dead-zone delay made of four inverters (UP -> upd, DN -> dnd), the offset at
which helper charge starts was, for UP / DN:
- four inverters of l = 40n: tt 50 / 46 ps, ss 55 / 60 ps, ff 30 / 37 ps;
- four inverters of l = 20n: tt 40 / 46 ps (ss and ff not rerun).
The allowed half-width is 25 to 46 ps over corners (ratio 1.84). A chain of ASAP7 inverters
spreads 1.95 x between ss (0.665 V, 125 C) and ff (0.735 V, -40 C) (b_inv.py: 8.1 ps / 4.2 ps
per rvt inverter), and DN started about 6 ps later than UP, so no chain length fits.

Cause: the whole dead zone scaled with gate delay; the DN helper path has one more gate
(NAND3 then an inverter to the NMOS switch) and the NMOS drain node's charge sharing, so short
DN pulses are lost first.

Fix: upd and dnd are now made by one stage each that rises through a resistor {R*res_scale}
into a gate-cap load, started from bu / bd (one inverter earlier than up / dn) and cleared at once.
R spreads +-20 % with the corner and the MOS gate cap hardly does, so this part spreads 1.5 x
instead of 1.95 x. UP and DN have their own R (25k and 18k), which evens out the 6 ps.
Result (offset where the charge passes 0.06 fC, about 1 ps of 60 uA, interpolated between
3 ps steps): tt 33.4 / 35 ps, ss 41.5 / 41.5 ps, ff 26 / 29 ps (UP / DN).
Margins left are small (ss 4.5 ps under 46, ff 1 ps over 25) and mismatch was not run.
