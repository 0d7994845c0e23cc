* div2: TSPC divide-by-2 of the ring node p0 (putbackpll)
* Figures whose deck is named scratch/... come from the one-off decks run while this block was first
* designed (2026-12-20); those decks are not kept in the repository: the stage-2 block benches replace them.
* Ports: clk  in   ring node p0, rail to rail, 4.5..8 GHz
*        q    out  clk/2, full swing; q RISES on a p0 RISING edge (every second one)
*        vdd, vss  supply
* Structure: tap inverter (same as sspd's input inverter, design review R1) -> xb = not(p0);
* negative-edge TSPC toggle flop clocked by xb (evaluates on xb falling = p0 rising):
* y falls (n2 rises, then y discharges) on the toggling edge, q = not(y) rises.
* pfd.sp holds a replica of this path (ref -> refd); keep the two in step when sizes change.
* Measured (ideal p0 pulse, 0-100 % edges of 0.25 T, 1.2 fF on q; scratch/b_d2.py):
*   divides correctly at every frequency run, 1 to 18 GHz, at tt, ss and ff (the sweep's ends)
*   p0 rise -> q rise at 6 GHz into divn: tt 33.4 ps, ss 43.6 ps, ff 25.8 ps (b_delta.py);
*   it grows as p0's edge slows (tt, 25 / 42 / 58 ps edges: 30.8 / 33.4 / 35.5 ps)
*   supply current, div2 alone: tt 6.2 / 10.7 uA at 4.5 / 8 GHz (about 4 / 7.5 uW)
.subckt div2 clk q vdd vss
* tap inverter: identical to sspd's input inverter (R1: equal loads on p0, p1, p2)
Nmtp xb clk vdd vdd pmos_rvt l=20n nfin=2 $ tap inverter, fixed by R1
Nmtn xb clk vss vss nmos_rvt l=20n nfin=2 $ tap inverter, fixed by R1
* stage 1: n1 = not(y) while xb high; may only rise while xb low
Nm1p n1 y vdd vdd pmos_rvt l=20n nfin=1 $ minimum: n1 has a whole half period to rise
Nm1n n1 xb s1 vss nmos_rvt l=20n nfin=1 $ minimum: clocked pull-down of n1
Nm1d s1 y vss vss nmos_rvt l=20n nfin=1 $ minimum: data pull-down of n1
* stage 2: n2 predischarged while xb high, rises on xb falling if n1 low
Nm2n n2 xb vss vss nmos_rvt l=20n nfin=1 $ minimum: predischarge has a half period
Nm2c s2 xb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: n2 rise is on the p0->q path
Nm2d n2 n1 s2 vdd pmos_rvt l=20n nfin=2 $ 2 fins: series with the clock pmos
* stage 3: y = not(n2) while xb low, held while xb high
Nm3c s3 xb vdd vdd pmos_rvt l=20n nfin=1 $ minimum: y rise is off the timed path
Nm3d y n2 s3 vdd pmos_rvt l=20n nfin=1 $ minimum: series with the clock pmos
Nm3n y n2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: y fall is on the p0->q path
* output inverter: q rises with p0; drives divn's clock net (7 TSPC flops)
Nmop q y vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: q rise into divn's clock net (~1.5 fF) is the timed edge
Nmon q y vss vss nmos_rvt l=20n nfin=3 $ 3 fins: q fall only needs a half period
Cw_xb xb vss {cw}
Cw_n1 n1 vss {cw}
Cw_s1 s1 vss {cw}
Cw_n2 n2 vss {cw}
Cw_s2 s2 vss {cw}
Cw_s3 s3 vss {cw}
Cw_y y vss {cw}
Cw_q q vss {cw}
.ends div2
