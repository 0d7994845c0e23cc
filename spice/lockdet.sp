* Lock window detector
.subckt lockdet refd fb lk vdd vss
* input inverters: equal loads on refd and fb
Ni1p r1 refd vdd vdd pmos_rvt l=20n nfin=1 $ input inverter: minimum load on refd
Ni1n r1 refd vss vss nmos_rvt l=20n nfin=1 $ input inverter
Ni2p rc r1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives two flop clocks and the chain
Ni2n rc r1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins
Nj1p f1 fb vdd vdd pmos_rvt l=20n nfin=1 $ input inverter: same load on fb as on refd
Nj1n f1 fb vss vss nmos_rvt l=20n nfin=1 $ input inverter
Nj2p fc f1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as Ni2p
Nj2n fc f1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins
* window delay w on the clock side (rc -> rcd) and on the data side (fc -> fcd): the pfd's
* dead-zone kind of stage (a slow edge through R into a gate-cap load, the other edge fast),
* here pulling down, then one inverter; R carries most of w, as in the pfd
Rra rar vss {48k*res_scale}
Nra2p ra2 rc vdd vdd pmos_rvt l=20n nfin=1 $ RC stage: fast rise of ra2
Nra2n ra2 rc rar vss nmos_rvt l=20n nfin=1 $ RC stage: pull-down through Rra
Nra2c vss ra2 vss vss nmos_rvt l=20n nfin=2 $ RC stage gate-cap load, as the pfd's
Nra4p rcd ra2 vdd vdd pmos_rvt l=20n nfin=1 $ edge restore: rcd = rc delayed by w
Nra4n rcd ra2 vss vss nmos_rvt l=20n nfin=1 $ edge restore
Rfa far vss {48k*res_scale}
Nfa2p fa2 fc vdd vdd pmos_rvt l=20n nfin=1 $ as Nra2p
Nfa2n fa2 fc far vss nmos_rvt l=20n nfin=1 $ as Nra2n
Nfa2c vss fa2 vss vss nmos_rvt l=20n nfin=2 $ as Nra2c
Nfa4p fcd fa2 vdd vdd pmos_rvt l=20n nfin=1 $ as Nra4p
Nfa4n fcd fa2 vss vss nmos_rvt l=20n nfin=1 $ as Nra4n
* two inverters on each data input put the window's centre on refd (the TSPC flop's
* sampling point lies after its clock edge)
Ndx1p dx1 fc vdd vdd pmos_rvt l=20n nfin=1 $ data-side centring inverter: minimum
Ndx1n dx1 fc vss vss nmos_rvt l=20n nfin=1 $ minimum
Ndx2p fcx dx1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ndx2n fcx dx1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Ndy1p dy1 fcd vdd vdd pmos_rvt l=20n nfin=1 $ as Ndx1p
Ndy1n dy1 fcd vss vss nmos_rvt l=20n nfin=1 $ as Ndx1n
Ndy2p fcdx dy1 vdd vdd pmos_rvt l=20n nfin=1 $ as Ndx2p
Ndy2n fcdx dy1 vss vss nmos_rvt l=20n nfin=1 $ as Ndx2n
* sample fb at refd - w and at refd + w
Xs1 fcdx rc e1 vdd vss lockdet_ff
Xs2 fcx rcd e2 vdd vss lockdet_ff
* lkb = not(e1 and not e2) = nand(e1, e2b)
Ng1p e2b e2 vdd vdd pmos_rvt l=20n nfin=1 $ static, a cycle to settle: minimum
Ng1n e2b e2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Ng2p lkb e1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ng2q lkb e2b vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ng2n lkb e1 g2s vss nmos_rvt l=20n nfin=1 $ minimum
Ng2m g2s e2b vss vss nmos_rvt l=20n nfin=1 $ minimum
* retime on refd falling (negative-edge TSPC, y = not(lkb) = lk)
* lk is held dynamically while refd is high. Read it on the logic's clk.
Nt1p tn1 lkb vdd vdd pmos_rvt l=20n nfin=1 $ minimum: 2 ns to settle
Nt1n tn1 rc ts1 vss nmos_rvt l=20n nfin=1 $ minimum
Nt1d ts1 lkb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nt2n tn2 rc vss vss nmos_rvt l=20n nfin=1 $ minimum
Nt2c ts2 rc vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nt2d tn2 tn1 ts2 vdd pmos_rvt l=20n nfin=1 $ minimum
Nt3c ts3 rc vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nt3d ty tn2 ts3 vdd pmos_rvt l=20n nfin=1 $ minimum
Nt3n ty tn2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nobp lkn ty vdd vdd pmos_rvt l=20n nfin=1 $ output buffer: minimum
Nobn lkn ty vss vss nmos_rvt l=20n nfin=1 $ output buffer
Nocp lk lkn vdd vdd pmos_rvt l=20n nfin=2 $ output buffer: 2 fins into the logic's synchroniser
Nocn lk lkn vss vss nmos_rvt l=20n nfin=2 $ output buffer
Cw_r1 r1 vss {cw}
Cw_rc rc vss {cw}
Cw_f1 f1 vss {cw}
Cw_fc fc vss {cw}
Cw_rar rar vss {cw}
Cw_ra2 ra2 vss {cw}
Cw_rcd rcd vss {cw}
Cw_far far vss {cw}
Cw_fa2 fa2 vss {cw}
Cw_fcd fcd vss {cw}
Cw_dx1 dx1 vss {cw}
Cw_fcx fcx vss {cw}
Cw_dy1 dy1 vss {cw}
Cw_fcdx fcdx vss {cw}
Cw_e1 e1 vss {cw}
Cw_e2 e2 vss {cw}
Cw_e2b e2b vss {cw}
Cw_lkb lkb vss {cw}
Cw_g2s g2s vss {cw}
Cw_tn1 tn1 vss {cw}
Cw_ts1 ts1 vss {cw}
Cw_tn2 tn2 vss {cw}
Cw_ts2 ts2 vss {cw}
Cw_ts3 ts3 vss {cw}
Cw_ty ty vss {cw}
Cw_lkn lkn vss {cw}
Cw_lk lk vss {cw}
.ends lockdet

* inverting TSPC sampling flop: x = not(d) at the ck rising edge
.subckt lockdet_ff d ck x vdd vss
Nm1d a d vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm1c n1 ck a vdd pmos_rvt l=20n nfin=1 $ minimum
Nm1n n1 d vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm2p n2 ck vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm2d n2 n1 b vss nmos_rvt l=20n nfin=1 $ minimum
Nm2c b ck vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm3p x n2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm3c x ck c vss nmos_rvt l=20n nfin=1 $ minimum
Nm3n c n2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Cw_a a vss {cw}
Cw_n1 n1 vss {cw}
Cw_n2 n2 vss {cw}
Cw_b b vss {cw}
Cw_c c vss {cw}
.ends lockdet_ff
