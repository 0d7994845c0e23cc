* pfd: dead-zone PFD, helper pump and refd replica
.subckt pfd ref fb en ib out refd vdd vss
* ===== replica of div2 (p0 -> q): tap inverter, then the div2 TSPC with d tied high
* (n1 held low) and stage 3's clocked pmos always on, so yr falls on every ref rise
Nrtp xr ref vdd vdd pmos_rvt l=20n nfin=2 $ replica of the tap inverter (R1 size)
Nrtn xr ref vss vss nmos_rvt l=20n nfin=2 $ replica of the tap inverter (R1 size)
Nr1p rn1 vdd vdd vdd pmos_rvt l=20n nfin=1 $ as div2 Nm1p, d tied high
Nr1n rn1 xr rs1 vss nmos_rvt l=20n nfin=1 $ as div2 Nm1n
Nr1d rs1 vdd vss vss nmos_rvt l=20n nfin=1 $ as div2 Nm1d, d tied high
Nr2n rn2 xr vss vss nmos_rvt l=20n nfin=1 $ as div2 Nm2n
Nr2c rs2 xr vdd vdd pmos_rvt l=20n nfin=2 $ as div2 Nm2c
Nr2d rn2 rn1 rs2 vdd pmos_rvt l=20n nfin=2 $ as div2 Nm2d
Nr3c rs3 vss vdd vdd pmos_rvt l=20n nfin=1 $ as div2 Nm3c, gate held on: yr recovers while ref low
Nr3d yr rn2 rs3 vdd pmos_rvt l=20n nfin=1 $ as div2 Nm3d
Nr3n yr rn2 vss vss nmos_rvt l=20n nfin=2 $ as div2 Nm3n
Nrxc vdd xr vdd vdd pmos_rvt l=20n nfin=1 $ dummy: the clock gate Nr3c no longer has on xr
Nryp vdd yr vdd vdd pmos_rvt l=20n nfin=1 $ dummy: div2's y also drives its stage-1 pmos
Nryn vss yr vss vss nmos_rvt l=20n nfin=1 $ dummy: div2's y also drives its stage-1 nmos
Nrop qr yr vdd vdd pmos_rvt l=20n nfin=4 $ as div2 Nmop
Nron qr yr vss vss nmos_rvt l=20n nfin=3 $ as div2 Nmon
* ===== replica of divn's flop 0 (clk -> x0), d tied low (n1 high), stage 3's clocked nmos
* always on, so x0r rises on every qr rise and falls when qr falls
Nf1d rfa vss vdd vdd pmos_rvt l=20n nfin=1 $ as divn_ff Nm1d, d tied low
Nf1c rf1 qr rfa vdd pmos_rvt l=20n nfin=1 $ as divn_ff Nm1c
Nf1n rf1 vss vss vss nmos_rvt l=20n nfin=1 $ as divn_ff Nm1n, d tied low
Nf2p rf2 qr vdd vdd pmos_rvt l=20n nfin=1 $ as divn_ff Nm2p
Nf2d rf2 rf1 rfb vss nmos_rvt l=20n nfin=2 $ as divn_ff Nm2d
Nf2c rfb qr vss vss nmos_rvt l=20n nfin=2 $ as divn_ff Nm2c
Nf3p x0r rf2 vdd vdd pmos_rvt l=20n nfin=2 $ as divn_ff Nm3p
Nf3c x0r vdd rfc vss nmos_rvt l=20n nfin=1 $ as divn_ff Nm3c, gate held on
Nf3n rfc rf2 vss vss nmos_rvt l=20n nfin=1 $ as divn_ff Nm3n
Nqdp vdd qr vdd vdd pmos_rvt l=20n nfin=12 $ dummy: clock pmos gates of divn's other 6 flops (6 x 2 fins)
Nqdn vss qr vss vss nmos_rvt l=20n nfin=19 $ dummy: clock nmos gates of the other 6 flops (6 x 3) + Nf3c's
Nxdp vdd x0r vdd vdd pmos_rvt l=20n nfin=1 $ dummy: divn's x0 also drives flop 1's stage-1 pmos
Nxdn vss x0r vss vss nmos_rvt l=20n nfin=1 $ dummy: divn's x0 also drives flop 1's stage-1 nmos
Nb1p xor x0r vdd vdd pmos_rvt l=20n nfin=1 $ as divn Nb1p
Nb1n xor x0r vss vss nmos_rvt l=20n nfin=1 $ as divn Nb1n
Nb2p refd xor vdd vdd pmos_rvt l=20n nfin=4 $ as divn Nb2p
Nb2n refd xor vss vss nmos_rvt l=20n nfin=3 $ as divn Nb2n
* The logic's 13 flop clock pins on fb (bench/logic_pins.csv), copied on refd so that the replica
* drives what divn drives. It is the logic's pin capacitance, which every deck puts on fb unscaled,
* so it takes no cap_scale. Gate dummies do not copy it: their capacitance moves with the corner,
* by up to 3.4 ps of fb against refd at ss.
Cfbpins refd vss 6.018f
* ===== UP flop: set by refd rising, cleared by rst (au: armed while refd low, bu = not(up))
Nua1 ua1 refd vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: re-arm au against its keeper
Nua2 au rst ua1 vdd pmos_rvt l=20n nfin=3 $ 3 fins: series with Nua1
Nua3 au rst vss vss nmos_rvt l=20n nfin=2 $ 2 fins: clear au against its keeper
Nua4 aiu au vdd vdd pmos_rvt l=20n nfin=1 $ keeper sense inverter: minimum
Nua5 aiu au vss vss nmos_rvt l=20n nfin=1 $ keeper sense inverter: minimum
Nua6 au aiu vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper: 2 x minimum length
Nua7 au aiu vss vss nmos_rvt l=40n nfin=1 $ weak keeper: 2 x minimum length
Nub1 bu au vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: clears up when au falls
Nub2 bu refd ub1 vss nmos_rvt l=20n nfin=2 $ 2 fins: the timed refd -> up edge
Nub3 ub1 au vss vss nmos_rvt l=20n nfin=2 $ 2 fins: series with Nub2
Nub4 up bu vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: up rise is timed
Nub5 up bu vss vss nmos_rvt l=20n nfin=1 $ minimum: up fall is untimed
Nub6 bu up vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper: 2 x minimum length
Nub7 bu up vss vss nmos_rvt l=40n nfin=1 $ weak keeper: 2 x minimum length
* ===== DN flop: the same, set by fb rising
Nda1 da1 fb vdd vdd pmos_rvt l=20n nfin=3 $ as Nua1
Nda2 ad rst da1 vdd pmos_rvt l=20n nfin=3 $ as Nua2
Nda3 ad rst vss vss nmos_rvt l=20n nfin=2 $ as Nua3
Nda4 aid ad vdd vdd pmos_rvt l=20n nfin=1 $ as Nua4
Nda5 aid ad vss vss nmos_rvt l=20n nfin=1 $ as Nua5
Nda6 ad aid vdd vdd pmos_rvt l=40n nfin=1 $ as Nua6
Nda7 ad aid vss vss nmos_rvt l=40n nfin=1 $ as Nua7
Ndb1 bd ad vdd vdd pmos_rvt l=20n nfin=2 $ as Nub1
Ndb2 bd fb db1 vss nmos_rvt l=20n nfin=2 $ as Nub2
Ndb3 db1 ad vss vss nmos_rvt l=20n nfin=2 $ as Nub3
Ndb4 dn bd vdd vdd pmos_rvt l=20n nfin=2 $ as Nub4
Ndb5 dn bd vss vss nmos_rvt l=20n nfin=1 $ as Nub5
Ndb6 bd dn vdd vdd pmos_rvt l=40n nfin=1 $ as Nub6
Ndb7 bd dn vss vss nmos_rvt l=40n nfin=1 $ as Nub7
* ===== reset: rst = not(en and not(up and dn delayed by tr)); tr > dz so the helper's
* gating by rstb covers the end of both pulses
Nr0p nd up vdd vdd pmos_rvt l=20n nfin=1 $ nand(up, dn): minimum
Nr0q nd dn vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nr0n nd up r0s vss nmos_rvt l=20n nfin=1 $ minimum
Nr0m r0s dn vss vss nmos_rvt l=20n nfin=1 $ minimum
Nt1p t1 nd vdd vdd pmos_rvt l=40n nfin=1 $ reset delay inverter: 2 x minimum length for delay
Nt1n t1 nd vss vss nmos_rvt l=40n nfin=1 $ reset delay inverter
Nt2p t2 t1 vdd vdd pmos_rvt l=40n nfin=1 $ reset delay inverter
Nt2n t2 t1 vss vss nmos_rvt l=40n nfin=1 $ reset delay inverter
Nt3p t3 t2 vdd vdd pmos_rvt l=40n nfin=1 $ reset delay inverter
Nt3n t3 t2 vss vss nmos_rvt l=40n nfin=1 $ reset delay inverter
Nt4p t4 t3 vdd vdd pmos_rvt l=40n nfin=1 $ reset delay inverter
Nt4n t4 t3 vss vss nmos_rvt l=40n nfin=1 $ reset delay inverter
Nt5p t5 t4 vdd vdd pmos_rvt l=40n nfin=1 $ reset delay inverter
Nt5n t5 t4 vss vss nmos_rvt l=40n nfin=1 $ reset delay inverter
Nt6p ndd t5 vdd vdd pmos_rvt l=40n nfin=1 $ reset delay inverter
Nt6n ndd t5 vss vss nmos_rvt l=40n nfin=1 $ reset delay inverter
Nrsp rst ndd vdd vdd pmos_rvt l=20n nfin=2 $ nand(ndd, en): 2 fins, drives four flop devices
Nrsq rst en vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins
Nrsn rst ndd rss vss nmos_rvt l=20n nfin=2 $ 2 fins
Nrsm rss en vss vss nmos_rvt l=20n nfin=2 $ 2 fins
Nrbp rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ rstb = not(rst): minimum
Nrbn rstb rst vss vss nmos_rvt l=20n nfin=1 $ minimum
* ===== dead-zone delays: upd, dnd rise through a resistor (R x C of a gate-cap load) after
* bu, bd fall (up, dn rise) and fall at once when up, dn clear. R spreads with the filter's R
* and the MOS cap does not, so dz spreads less over corners than a gate chain would
Rup vdd upr {25k*res_scale}
Nu1p upd bu upr vdd pmos_rvt l=20n nfin=1 $ dead-zone stage: pull-up through Rup
Nu1n upd bu vss vss nmos_rvt l=20n nfin=1 $ dead-zone stage: fast clear of upd
Nu1c vss upd vss vss nmos_rvt l=20n nfin=2 $ gate-cap load of the dead-zone RC
Rdn vdd dnr {18k*res_scale}
Nv1p dnd bd dnr vdd pmos_rvt l=20n nfin=1 $ dead-zone stage: pull-up through Rdn
Nv1n dnd bd vss vss nmos_rvt l=20n nfin=1 $ dead-zone stage: fast clear of dnd
Nv1c vss dnd vss vss nmos_rvt l=20n nfin=2 $ gate-cap load of the dead-zone RC
* ===== helper gates: hupb = nand(upd, not dn, rstb); hdn = and(dnd, not up, rstb)
Nhu1 hupb upd vdd vdd pmos_rvt l=20n nfin=1 $ nand3: minimum pmos
Nhu2 hupb bd vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nhu3 hupb rstb vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nhu4 hupb upd hu1 vss nmos_rvt l=20n nfin=2 $ 2 fins: three nmos in series drive the switch gate
Nhu5 hu1 bd hu2 vss nmos_rvt l=20n nfin=2 $ 2 fins
Nhu6 hu2 rstb vss vss nmos_rvt l=20n nfin=2 $ 2 fins
Nhd1 hdnb dnd vdd vdd pmos_rvt l=20n nfin=1 $ as Nhu1
Nhd2 hdnb bu vdd vdd pmos_rvt l=20n nfin=1 $ as Nhu2
Nhd3 hdnb rstb vdd vdd pmos_rvt l=20n nfin=1 $ as Nhu3
Nhd4 hdnb dnd hd1 vss nmos_rvt l=20n nfin=2 $ as Nhu4
Nhd5 hd1 bu hd2 vss nmos_rvt l=20n nfin=2 $ as Nhu5
Nhd6 hd2 rstb vss vss nmos_rvt l=20n nfin=2 $ as Nhu6
Nhip hdn hdnb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the DN switch gate
Nhin hdn hdnb vss vss nmos_rvt l=20n nfin=1 $ minimum: switch turn-off
* ===== helper pump: ib (10 uA) x 6 = 60 uA, drain-switched
* With en = 0 both mirrors are cut and the far side of each switch is pulled to the rail that
* reverse-biases it (pu to vss, ndr to vdd). A switch that is merely off, with its far side at
* the mirror's level, leaks nanoamperes onto out at 125 C.
Nib ib ib vss vss nmos_rvt l=40n nfin=4 $ bias diode: 4 fins at 2 x min length, low overdrive
Nim pm ib vss vss nmos_rvt l=40n nfin=4 $ 1:1 copy of ib into the pmos diode
Nie pg en pm vss nmos_rvt l=20n nfin=2 $ en switch of the pmos diode branch
Nid pg pg vdd vdd pmos_rvt l=40n nfin=4 $ pmos diode: 10 uA
Nio pg en vdd vdd pmos_rvt l=20n nfin=1 $ en = 0: pmos mirror gate to vdd (off)
Npo pu pg vdd vdd pmos_rvt l=40n nfin=28 $ 7 x the pmos diode: 60 uA UP source at mid-range vctl (switch drop, low Vds)
Nsu out hupb pu vdd pmos_rvt l=20n nfin=8 $ 8 fins: small drop at out = vdd - 0.18
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 $ minimum: en changes only at acquire and lock
Nenn enb en vss vss nmos_rvt l=20n nfin=1 $ minimum
Npuo pu enb vss vss nmos_rvt l=20n nfin=1 $ en = 0: pu to vss, so Nsu is reverse biased
Nnbs nb en ib vss nmos_slvt l=20n nfin=2 $ gate switch of the DN sink, slvt: a few kohm, so nb stays tied to the ib diode during DN pulses
Nnbp nb enb ib vdd pmos_slvt l=20n nfin=2 $ pmos half of the gate switch
Nnbd nb enb vss vss nmos_rvt l=20n nfin=1 $ en = 0: DN sink off
Nndu ndr en vdd vdd pmos_rvt l=20n nfin=1 $ en = 0: ndr to vdd, so Nsd is reverse biased
Nno ndr nb vss vss nmos_rvt l=40n nfin=26 $ 6.5 x the bias diode: 60 uA DN sink at mid-range vctl
Nsd out hdn ndr vss nmos_rvt l=20n nfin=8 $ 8 fins: small drop at out = 0.18
Cw_xr xr vss {cw}
Cw_rn1 rn1 vss {cw}
Cw_rs1 rs1 vss {cw}
Cw_rn2 rn2 vss {cw}
Cw_rs2 rs2 vss {cw}
Cw_rs3 rs3 vss {cw}
Cw_yr yr vss {cw}
Cw_qr qr vss {cw}
Cw_rfa rfa vss {cw}
Cw_rf1 rf1 vss {cw}
Cw_rf2 rf2 vss {cw}
Cw_rfb rfb vss {cw}
Cw_rfc rfc vss {cw}
Cw_x0r x0r vss {cw}
Cw_xor xor vss {cw}
Cw_refd refd vss {cw}
Cw_ua1 ua1 vss {cw}
Cw_au au vss {cw}
Cw_aiu aiu vss {cw}
Cw_bu bu vss {cw}
Cw_ub1 ub1 vss {cw}
Cw_up up vss {cw}
Cw_da1 da1 vss {cw}
Cw_ad ad vss {cw}
Cw_aid aid vss {cw}
Cw_bd bd vss {cw}
Cw_db1 db1 vss {cw}
Cw_dn dn vss {cw}
Cw_nd nd vss {cw}
Cw_r0s r0s vss {cw}
Cw_t1 t1 vss {cw}
Cw_t2 t2 vss {cw}
Cw_t3 t3 vss {cw}
Cw_t4 t4 vss {cw}
Cw_t5 t5 vss {cw}
Cw_ndd ndd vss {cw}
Cw_rst rst vss {cw}
Cw_rss rss vss {cw}
Cw_rstb rstb vss {cw}
Cw_upr upr vss {cw}
Cw_upd upd vss {cw}
Cw_dnr dnr vss {cw}
Cw_dnd dnd vss {cw}
Cw_hupb hupb vss {cw}
Cw_hu1 hu1 vss {cw}
Cw_hu2 hu2 vss {cw}
Cw_hdnb hdnb vss {cw}
Cw_hd1 hd1 vss {cw}
Cw_hd2 hd2 vss {cw}
Cw_hdn hdn vss {cw}
Cw_pm pm vss {cw}
Cw_pg pg vss {cw}
Cw_pu pu vss {cw}
Cw_ndr ndr vss {cw}
Cw_out out vss {cw}
Cw_enb enb vss {cw}
Cw_nb nb vss {cw}
.ends pfd
