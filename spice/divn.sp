* Divide-by-10-to-14 counter
.subckt divn clk r0 r1 r2 rst fb vdd vss
* ---- static ratio decode (r is static: minimum devices)
Nd1p1 d1a r2 vdd vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd1p2 s4 r1 d1a vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd1n1 s4 r2 vss vss nmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd1n2 s4 r1 vss vss nmos_rvt l=20n nfin=1 $ s4 = nor(r2, r1)
Nd2p1 d2a r1 vdd vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd2p2 a10 r0 d2a vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd2n1 a10 r1 vss vss nmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd2n2 a10 r0 vss vss nmos_rvt l=20n nfin=1 $ a10 = nor(r1, r0)
Nd3p1 d3a r2 vdd vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd3p2 s5 a10 d3a vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd3n1 s5 r2 vss vss nmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd3n2 s5 a10 vss vss nmos_rvt l=20n nfin=1 $ s5 = nor(r2, a10)
Nd4p1 d4a r1 vdd vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd4p2 d4a r0 vdd vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd4p3 s6b r2 d4a vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd4n1 s6b r1 d4b vss nmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd4n2 d4b r0 vss vss nmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd4n3 s6b r2 vss vss nmos_rvt l=20n nfin=1 $ s6b = not(r1 r0 + r2)
Nd5p s6 s6b vdd vdd pmos_rvt l=20n nfin=1 $ decode, static: minimum
Nd5n s6 s6b vss vss nmos_rvt l=20n nfin=1 $ s6 = not(s6b)
* Change r only while rst is high. The reset is synchronous and flushes the counter in 7 clk
* cycles, so hold rst for at least 7.
Nrsp rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ reset inverter, static: minimum
Nrsn rstb rst vss vss nmos_rvt l=20n nfin=1 $ rstb = not(rst)
* ---- feedback: d0 = s4 x4 + s5 not(x5) + s6 x6 + rst (must settle within one clk period)
* Q0's next value is the NOR of the taps that r selects: Q4 for /10, Q4 and Q5 for /11, Q5 for
* /12, Q5 and Q6 for /13, Q6 for /14.
Nf5p x5b x5 vdd vdd pmos_rvt l=20n nfin=1 $ minimum: one gate load
Nf5n x5b x5 vss vss nmos_rvt l=20n nfin=1 $ x5b = not(x5) = Q5
Nfa1 fa s4 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: three pmos groups in series
Nfa2 fa x4 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: three pmos groups in series
Nfb1 fb2 s5 fa vdd pmos_rvt l=20n nfin=2 $ 2 fins: three pmos groups in series
Nfb2 fb2 x5b fa vdd pmos_rvt l=20n nfin=2 $ 2 fins: three pmos groups in series
Nfc1 d0b s6 fb2 vdd pmos_rvt l=20n nfin=2 $ 2 fins: three pmos groups in series
Nfc2 d0b x6 fb2 vdd pmos_rvt l=20n nfin=2 $ 2 fins: three pmos groups in series
Nfn1 d0b s4 fn1 vss nmos_rvt l=20n nfin=1 $ minimum: two in series, light load
Nfn2 fn1 x4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfn3 d0b s5 fn2 vss nmos_rvt l=20n nfin=1 $ minimum
Nfn4 fn2 x5b vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfn5 d0b s6 fn3 vss nmos_rvt l=20n nfin=1 $ minimum
Nfn6 fn3 x6 vss vss nmos_rvt l=20n nfin=1 $ minimum; d0b = aoi222
Nfo1 d0 d0b vdd vdd pmos_rvt l=20n nfin=1 $ minimum: nand2 into one flop input
Nfo2 d0 rstb vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nfo3 d0 d0b fo1 vss nmos_rvt l=20n nfin=2 $ 2 fins: two in series
Nfo4 fo1 rstb vss vss nmos_rvt l=20n nfin=2 $ 2 fins; d0 = nand(d0b, rstb)
* ---- Johnson counter
* The flops invert, so x_i holds Q_i for even i and not(Q_i) for odd i.
Xf0 d0 clk x0 vdd vss divn_ff
Xf1 x0 clk x1 vdd vss divn_ff
Xf2 x1 clk x2 vdd vss divn_ff
Xf3 x2 clk x3 vdd vss divn_ff
Xf4 x3 clk x4 vdd vss divn_ff
Xf5 x4 clk x5 vdd vss divn_ff
Xf6 x5 clk x6 vdd vss divn_ff
* ---- fb buffer
* The pfd replicates flop 0 and this buffer for refd, with the logic's clock pins on fb copied as a
* capacitor on refd. Change both together, and put no load on fb that refd does not also see: each
* fF on this 4-fin driver delays fb against refd by about 3 ps.
Nb1p xo x0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum: keeps x0's load small
Nb1n xo x0 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nb2p fb xo vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: fb rise drives pfd, lockdet and the logic's 6 fF
Nb2n fb xo vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fb fall is untimed
Cw_d1a d1a vss {cw}
Cw_s4 s4 vss {cw}
Cw_d2a d2a vss {cw}
Cw_a10 a10 vss {cw}
Cw_d3a d3a vss {cw}
Cw_s5 s5 vss {cw}
Cw_d4a d4a vss {cw}
Cw_d4b d4b vss {cw}
Cw_s6b s6b vss {cw}
Cw_s6 s6 vss {cw}
Cw_rstb rstb vss {cw}
Cw_x5b x5b vss {cw}
Cw_fa fa vss {cw}
Cw_fb2 fb2 vss {cw}
Cw_fn1 fn1 vss {cw}
Cw_fn2 fn2 vss {cw}
Cw_fn3 fn3 vss {cw}
Cw_d0b d0b vss {cw}
Cw_fo1 fo1 vss {cw}
Cw_d0 d0 vss {cw}
Cw_x0 x0 vss {cw}
Cw_x1 x1 vss {cw}
Cw_x2 x2 vss {cw}
Cw_x3 x3 vss {cw}
Cw_x4 x4 vss {cw}
Cw_x5 x5 vss {cw}
Cw_x6 x6 vss {cw}
Cw_xo xo vss {cw}
Cw_fb fb vss {cw}
.ends divn

* inverting TSPC flop: x = not(d) at the ck rising edge
.subckt divn_ff d ck x vdd vss
Nm1d a d vdd vdd pmos_rvt l=20n nfin=1 $ minimum: n1 rises within clk low
Nm1c n1 ck a vdd pmos_rvt l=20n nfin=1 $ minimum
Nm1n n1 d vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm2p n2 ck vdd vdd pmos_rvt l=20n nfin=1 $ minimum: precharge within clk low
Nm2d n2 n1 b vss nmos_rvt l=20n nfin=2 $ 2 fins: n2 fall starts the timed x rise
Nm2c b ck vss vss nmos_rvt l=20n nfin=2 $ 2 fins: series with the data nmos
Nm3p x n2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: x rise is the timed clk->fb edge
Nm3c x ck c vss nmos_rvt l=20n nfin=1 $ minimum: x fall is untimed
Nm3n c n2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Cw_a a vss {cw}
Cw_n1 n1 vss {cw}
Cw_n2 n2 vss {cw}
Cw_b b vss {cw}
Cw_c c vss {cw}
.ends divn_ff
