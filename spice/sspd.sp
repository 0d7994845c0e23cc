* Ping-pong sub-sampling phase detector
.subckt sspd vin ck ckb ib vap van vbp vbn pd vdd vss
* tap inverter, as div2's
Nmtp x vin vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the ring sees div2's tap load (review R1)
Nmtn x vin vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div2's tap
* load on x
* The lvt diode gains strength with temperature against the rvt tap and the sram diode against
* a fast process, so the tap's gain rises where the ring's edge and the tap slow down.
Nmdhp x x mh vdd pmos_lvt l=20n nfin=2 $ 2 fins lvt: tap gain near 0.55, Kpd 0.24 V/rad at tt
Nmdhn x x ml vss nmos_lvt l=20n nfin=2 $ equal to the pmos, x rests at the threshold
Nmshp x x mh vdd pmos_sram l=20n nfin=1 $ 1 fin sram: takes gain back at ff, 125 C (2 fins took too much)
Nmshn x x ml vss nmos_sram l=20n nfin=1 $ equal to the pmos
* mid-level replica of tap and load
Nmrp m m mh vdd pmos_rvt l=20n nfin=2 $ copy of the tap pmos
Nmrn m m ml vss nmos_rvt l=20n nfin=2 $ copy of the tap nmos
Nmdmp m m mh vdd pmos_lvt l=20n nfin=2 $ copy of the lvt load
Nmdmn m m ml vss nmos_lvt l=20n nfin=2 $ copy of the lvt load
Nmsmp m m mh vdd pmos_sram l=20n nfin=1 $ copy of the sram load
Nmsmn m m ml vss nmos_sram l=20n nfin=1 $ copy of the sram load
* power down
Nmhp mh pd vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: header of loads and replica, a few mV drop
Nmfn ml pdb vss vss nmos_rvt l=20n nfin=12 $ 12 fins: footer, so no current flows in power down
Nmpi pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static pdb
Nmni pdb pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static pdb
Nmrd m pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds m at 0 in power down
* switch drives, ga = nand(ck, pdb)
* The switches stay closed in power down, so the hold nodes follow x and m and none floats.
Nmgap ga ck vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: ga rises as ck falls, A tracks
Nmgap2 ga pdb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds ga high in power down
Nmgan ga ck gas vss nmos_rvt l=20n nfin=6 $ 6 fins: fast fall of ga through the stack, A's sampling edge
Nmgan2 gas pdb vss vss nmos_rvt l=20n nfin=6 $ 6 fins: in series, static
Nmgak gas pdb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: keeps gas defined in power down
Nmgbp gb ckb vdd vdd pmos_rvt l=20n nfin=2 $ as A
Nmgbp2 gb pdb vdd vdd pmos_rvt l=20n nfin=1 $ as A
Nmgbn gb ckb gbs vss nmos_rvt l=20n nfin=6 $ as A
Nmgbn2 gbs pdb vss vss nmos_rvt l=20n nfin=6 $ as A
Nmgbk gbs pdb vdd vdd pmos_rvt l=20n nfin=1 $ as A
Nmiap gab ga vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: gab for the pmos switch halves
Nmian gab ga vss vss nmos_rvt l=20n nfin=2 $ 2 fins: fast rise of gab, the pmos turn-off
Nmibp gbb gb vdd vdd pmos_rvt l=20n nfin=2 $ as A
Nmibn gbb gb vss vss nmos_rvt l=20n nfin=2 $ as A
* matched transmission-gate switches
Nmsap x ga vap vss nmos_slvt l=20n nfin=1 $ 1 fin slvt: light load on x, 4 fins lost 13 % of Kpd at ss
Nmsan m ga van vss nmos_slvt l=20n nfin=1 $ matched to Nmsap
Nmsbp x gb vbp vss nmos_slvt l=20n nfin=1 $ as A
Nmsbn m gb vbn vss nmos_slvt l=20n nfin=1 $ as A
Nmsapp x gab vap vdd pmos_slvt l=20n nfin=1 $ 1 fin slvt: pmos half, passes the high half of x
Nmsanp m gab van vdd pmos_slvt l=20n nfin=1 $ matched to Nmsapp
Nmsbpp x gbb vbp vdd pmos_slvt l=20n nfin=1 $ as A
Nmsbnp m gbb vbn vdd pmos_slvt l=20n nfin=1 $ as A
* hold capacitors
Chap vap vss {0.25f*cap_scale} $ 0.25 fF beside the pump's gates: light load on x, droop about 1 mV
Chan van vss {0.25f*cap_scale} $ matched to Chap
Chbp vbp vss {0.25f*cap_scale} $ as A
Chbn vbn vss {0.25f*cap_scale} $ as A
* unused bias input
Nmib ib ib vss vss nmos_rvt l=20n nfin=2 $ 2 fins: diode, so the bias output stays defined
* wire loads
Cw_x x vss {cw}
Cw_m m vss {cw}
Cw_mh mh vss {cw}
Cw_ml ml vss {cw}
Cw_pdb pdb vss {cw}
Cw_ga ga vss {cw}
Cw_gb gb vss {cw}
Cw_gas gas vss {cw}
Cw_gbs gbs vss {cw}
Cw_gab gab vss {cw}
Cw_gbb gbb vss {cw}
Cw_vap vap vss {cw}
Cw_van van vss {cw}
Cw_vbp vbp vss {cw}
Cw_vbn vbn vss {cw}
.ends sspd
