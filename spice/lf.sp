* Loop filter with presets
.subckt lf out pre_lo pre_mid pre_hi vdd vss rf=8k c1=10p c2=0.5p
* --- the filter -------------------------------------------------------------------------------
* Run benches of this block with a maximum time step of 5 ps or less: the preset edges abort
* the transient with a longer one.
Rf   out c1n {rf*res_scale}
C1   c1n vss {c1*cap_scale}
C2   out vss {c2*cap_scale}
* --- preset decode: inverted presets and ladder enable -----------------------------------------
* Raise only one preset at a time.
* each preset input: small inverter (light port load), then wide inverters for the switch gates
Nlo_p1 plob pre_lo vdd vdd pmos_rvt l=20n nfin=2 $ input inverter: light load on the logic
Nlo_n1 plob pre_lo vss vss nmos_rvt l=20n nfin=2 $ input inverter
Nlo_p2 ploi plob vdd vdd pmos_rvt l=20n nfin=16 $ drives ~ 700 nmos fins of gate, edge ~ 50 ps
Nlo_n2 ploi plob vss vss nmos_rvt l=20n nfin=16 $ same
Nmi_p1 pmib pre_mid vdd vdd pmos_rvt l=20n nfin=2 $ input inverter
Nmi_n1 pmib pre_mid vss vss nmos_rvt l=20n nfin=2 $ input inverter
Nmi_p2 pmii pmib vdd vdd pmos_rvt l=20n nfin=8 $ drives the nmos path gates and the mmp driver
Nmi_n2 pmii pmib vss vss nmos_rvt l=20n nfin=8 $ same
Nmi_p3 pmiq pmii vdd vdd pmos_rvt l=20n nfin=16 $ inverted mid preset for the pmos path gates
Nmi_n3 pmiq pmii vss vss nmos_rvt l=20n nfin=16 $ same
Nhi_p1 phib pre_hi vdd vdd pmos_rvt l=20n nfin=2 $ input inverter
Nhi_n1 phib pre_hi vss vss nmos_rvt l=20n nfin=2 $ input inverter
Nhi_p2 phii phib vdd vdd pmos_rvt l=20n nfin=4 $ buffer
Nhi_n2 phii phib vss vss nmos_rvt l=20n nfin=4 $ buffer
Nhi_p3 phiq phii vdd vdd pmos_rvt l=20n nfin=16 $ inverted hi preset for the pmos path gates
Nhi_n3 phiq phii vss vss nmos_rvt l=20n nfin=16 $ same
* enb = nor(pre_lo, pre_mid, pre_hi); en = not(enb)
Nor_p1 o1 pre_lo vdd vdd pmos_rvt l=20n nfin=4 $ series pmos of the nor3: 4 fins for a fair rise
Nor_p2 o2 pre_mid o1 vdd pmos_rvt l=20n nfin=4 $ series pmos of the nor3
Nor_p3 enb pre_hi o2 vdd pmos_rvt l=20n nfin=4 $ series pmos of the nor3
Nor_n1 enb pre_lo vss vss nmos_rvt l=20n nfin=2 $ parallel nmos of the nor3
Nor_n2 enb pre_mid vss vss nmos_rvt l=20n nfin=2 $ parallel nmos of the nor3
Nor_n3 enb pre_hi vss vss nmos_rvt l=20n nfin=2 $ parallel nmos of the nor3
Nen_p en enb vdd vdd pmos_rvt l=20n nfin=8 $ drives the 120-fin footer gate in ~ 10 ps
Nen_n en enb vss vss nmos_rvt l=20n nfin=8 $ same
* --- ladder: 0.30 / 0.50 / 0.70 taps, cut off at both ends while no preset is active ----------
* header (lvt) and footer (rvt) are wide for low on-resistance; their leakage while off only floats the ladder
* (the T-switches isolate it from the filter). The taps are placed for exact levels at tt with the
* header/footer drop included.
Nhd  lt enb vdd vdd pmos_lvt l=20n nfin=720 $ lvt, 720 fins: ~ 15 ohm on at ss 125 C (1.5 % of the ladder), leaks 1/3 of slvt while off
Nft  lb en vss vss nmos_rvt l=20n nfin=720 $ rvt, 720 fins: ~ 20 ohm on; rvt so the idle ladder current (its leakage) stays ~ 0.2 uA
Rl1  lt t7 {235.5*res_scale} $ ladder ~ 800 ohm: 200 ohm at the taps for 32 ns settling of c1; taps trimmed for the header/footer drops at tt
Rl2  t7 t5 {163.6*res_scale}
Rl3  t5 t3 {163.6*res_scale}
Rl4  t3 lb {237.3*res_scale}
* --- T-switches: outer lvt device to the tap, inner rvt devices to c1n (big) and to out (small) -
* While a preset is off, its mid node is pulled to the rail that turns the inner devices hard off
* over the whole usable range of out, so they leak only picoamperes onto out and c1n.
* 0.30 x vdd: nmos path; mid node ml pulled to vdd while ploi = 0
Nlo_o  ml ploi t3 vss nmos_lvt l=20n nfin=200 $ outer: lvt for low on-resistance; its leakage only loads the pull-up
Nlo_c  c1n ploi ml vss nmos_rvt l=40n nfin=480 $ inner to c1n: 480 fins for 32 ns settling of c1 at ss; l=40n leaks 37 % less per ohm
Nlo_f  out ploi ml vss nmos_rvt l=40n nfin=36 $ inner to out: c2 only, ~ 1/13 of the c1n switch
Nlo_u  ml ploi vdd vdd pmos_rvt l=20n nfin=2 $ pull-up of the mid node while off
* 0.70 x vdd: pmos path; mid node mh pulled to vss while pre_hi = 0
Nhi_o  mh phiq t7 vdd pmos_lvt l=20n nfin=200 $ outer
Nhi_c  c1n phiq mh vdd pmos_rvt l=40n nfin=480 $ inner to c1n
Nhi_f  out phiq mh vdd pmos_rvt l=40n nfin=36 $ inner to out
Nhi_d  mh phiq vss vss nmos_rvt l=20n nfin=2 $ pull-down of the mid node while off
* 0.50 x vdd: nmos path and pmos path in parallel (each has only ~ vdd/2 of gate drive)
Nmn_o  mmn pmii t5 vss nmos_lvt l=20n nfin=200 $ outer, nmos path
Nmn_c  c1n pmii mmn vss nmos_rvt l=40n nfin=480 $ inner to c1n, nmos path
Nmn_f  out pmii mmn vss nmos_rvt l=40n nfin=36 $ inner to out, nmos path
Nmn_u  mmn pmii vdd vdd pmos_rvt l=20n nfin=2 $ pull-up of the nmos path mid node while off
Nmp_o  mmp pmiq t5 vdd pmos_lvt l=20n nfin=200 $ outer, pmos path
Nmp_c  c1n pmiq mmp vdd pmos_rvt l=40n nfin=480 $ inner to c1n, pmos path
Nmp_f  out pmiq mmp vdd pmos_rvt l=40n nfin=36 $ inner to out, pmos path
Nmp_d  mmp pmiq vss vss nmos_rvt l=20n nfin=2 $ pull-down of the pmos path mid node while off
* --- wire load on every local net ---------------------------------------------------------------
Cw_out  out  vss {cw}
Cw_c1n  c1n  vss {cw}
Cw_plob plob vss {cw}
Cw_pmib pmib vss {cw}
Cw_phib phib vss {cw}
Cw_ploi ploi vss {cw}
Cw_pmii pmii vss {cw}
Cw_pmiq pmiq vss {cw}
Cw_phii phii vss {cw}
Cw_phiq phiq vss {cw}
Cw_o1   o1   vss {cw}
Cw_o2   o2   vss {cw}
Cw_enb  enb  vss {cw}
Cw_en   en   vss {cw}
Cw_lt   lt   vss {cw}
Cw_lb   lb   vss {cw}
Cw_t7   t7   vss {cw}
Cw_t5   t5   vss {cw}
Cw_t3   t3   vss {cw}
Cw_ml   ml   vss {cw}
Cw_mh   mh   vss {cw}
Cw_mmn  mmn  vss {cw}
Cw_mmp  mmp  vss {cw}
.ends lf
