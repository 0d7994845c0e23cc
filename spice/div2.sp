* TSPC divide-by-2
.subckt div2 clk q vdd vss
* The pfd holds a replica of this path for refd. Change both together.
* tap inverter: identical to sspd's input inverter (equal loads on p0, p1, p2)
Nmtp xb clk vdd vdd pmos_rvt l=20n nfin=2 $ tap inverter: as sspd's input inverter
Nmtn xb clk vss vss nmos_rvt l=20n nfin=2 $ tap inverter: as sspd's input inverter
* negative-edge TSPC toggle flop on xb (p0 rising)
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
* output inverter: q rises with p0 into divn's clock net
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
