# vco: an nmos power-down switch starved the tuning follower at ss

What was run: the vco bench (bench/vco.py) at ss (0.665 V, 125 C), 2026-12-20, on a candidate
whose flipped follower had its power-down switch in series between fold and the drain of Ndeg,
as an nmos (rvt, 2 fins) with its gate on pdb.

What went wrong: the tuning flattened at the top of the range. In band 7 the local Kvco was
3.8 GHz/V at 0.18 V, 1.1 GHz/V at 0.4655 V and 0.63 GHz/V at 0.485 V, against a chord of
3.2 GHz/V; the least upward tuning was 5.7 % (target 8 %) and kvco_chord_err_pct read 80 %.

Cause: fold sits near 0.45 V at ss, so the nmos switch had only about 0.2 V of gate drive and
dropped enough voltage to push Ndeg out of saturation once deg rose towards the top of the range.
The follower then lost its loop gain and the tuning current stopped following vctl. The switch's
drive also moved with vdd, which added to the supply slope.

Fix: the switch (Ntunes) is a slvt pmos with its gate on pd, which has the whole of fold's level
as drive. A run of the same oscillator deck at ss then gave 6.317 GHz at 0.399 V and 6.617 GHz at
0.485 V in band 7, a slope of 3.5 GHz/V at the top of the range. The switch stays between fold
and Ndeg, not under Rtune, so that in power-down Rtune holds deg at vss and no node is left to
leakage alone.
