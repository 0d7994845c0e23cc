# pfd: helper pump current short of 60 uA; leakage with en = 0

What was run: scratch/b_ih.py (fb 600 ps late, then 600 ps early, then en = 0; out held by a
source at 0.18, 0.35 and 0.52 V; ib = 10 uA / res_scale).

Failure: with 6 x mirrors (pmos 4 -> 24 fins, nmos 4 -> 24 fins, l = 40n) the UP current at tt
was 53 / 52 / 45 uA at out = 0.18 / 0.35 / 0.52 V, DN 52 uA at 0.18 V.
Cause: the output devices work at a lower |Vds| than their diodes (switch drop plus the 0.18 V
headroom), and l = 40n FinFETs still lose current with Vds.
Fix: pmos output 28 fins (7 x), nmos output 26 fins (6.5 x). tt: UP 61.6 / 60.2 / 51.1 uA,
DN 55.9 / 61.5 / 62.2 uA at 0.18 / 0.35 / 0.52 V.

Not fixed here: with en = 0 about 0.4 to 0.6 nA (tt, ff) and 1.2 to 2.5 nA (ss, 125 C) flowed
into out. pfd-helper-leakage.md has the cause and the fix.
