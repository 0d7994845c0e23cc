* cp: putbackpll pulser-free transconductance charge pump
* Figures whose deck is named scratch/... come from the one-off decks run while this block was first
* designed (2026-12-20); those decks are not kept in the repository: the stage-2 block benches replace them.
*
* Two reference-switched, resistor-degenerated nmos pairs share one split tail: pair A (vap, van)
* conducts while ck is high, pair B (vbp, vbn) while ckb is high. Their drain currents sum into the
* pmos diodes dl (vap/vbp side) and dr (van/vbn side), so the diode currents never see the track phase.
* Cross-coupled always-off dummy devices (gate van on dl, gate vap on dr, and likewise for B) cancel
* the differential feedthrough of the tracking inputs into the diodes. The dl current is mirrored
* down twice to a pmos output (sourcing into out), the dr current twice to an nmos output (sinking):
*   I(into out) = Gm * (vap - van) while ck is high,  Gm * (vbp - vbn) while ckb is high.
* Gm = 2/(rdeg + 2/gm_in) * (c/48) * (f/98), c = 9/12/16/21 pmos fins set by g3 g2 (thermometer
* decode), f = 13..16 output fins set by g1 g0 (binary). rdeg is an ideal resistor, so Gm*R mostly
* holds over the resistor spread. Every step of c*f is 1.066 .. 1.083 x; code 8 (c = 16, f = 13) is nominal.
*
* Ports
*   vap van   input   held sampler output / mid-level of T/H A, ~ 0.30 .. 0.40 V
*   vbp vbn   input   same for T/H B
*   ck ckb    input   CMOS reference clocks (A on while ck high, B while ckb high)
*   g0..g3    input   CMOS Gm code, g3 = msb; 16 monotonic steps
*   ib        input   10 uA sourced by the bias into the nmos diode nib (nmos_rvt nfin=2 l=40n)
*   out       output  current output to the loop filter (vctl); usable 0.18 .. vdd-0.18 V
*   pd        input   CMOS, 1 = power down: no current into out, ib path opened
*   vdd vss   supply
*
* Measured (decks in scratch/; tt 0.70 V 25 C, ss 0.665 V 125 C R/C x1.2, ff 0.735 V -40 C x0.8;
* ib = 10 uA / res_scale ideal; vcm = vdd/2)
*   in use (cp_tran_*.sp: ck/ckb 250 MHz with 20 ps non-overlap, p inputs tracking a 6 GHz 0.3 V wave
*   while their clock is low, code 8, out = vdd/2), mean current into out:
*     Gm from +20 mV        tt 1.04 uS   ss 0.84 uS   ff 1.37 uS   (Gm*R: 1.00 / 0.97 / 1.06 of tt)
*     offset (vap = van)    tt 4.9 nA    ss 4.9 nA    ff 5.1 nA
*     supply current        tt 23.9 uA   ss 20.2 uA   ff 29.7 uA   (10 uA of each is the ib diode)
*   DC, pair A held on, small-signal Gm (uS) / offset at code 8 (cp_codes_<corner>_<lo|mid|hi>.sp):
*     out =            0.18 V                 vdd/2                  vdd-0.18 V
*     tt code 0/8/15   0.691/1.215/1.952      0.690/1.213/1.949      0.683/1.200/1.930   offset 11.3/4.8/-1.3 nA
*     ss code 0/8/15   0.532/0.935/1.500      0.534/0.938/1.506      0.529/0.930/1.494   offset 9.7/4.7/0.1 nA
*     ff code 0/8/15   0.933/1.641/2.637      0.926/1.630/2.620      0.912/1.607/2.584   offset 15.6/5.5/-4.1 nA
*     every code step 1.060 .. 1.079 x at every corner and out voltage (16 monotonic codes)
*   large signal, tt code 8, out = vdd/2 (cp_dc.sp), nA at vap-van = -0.3 .. +0.3 V in 0.05 V steps:
*     -187 -184 -176 -153 -110 -55 +5 +65 +119 +161 +184 +192 +195 (chord at +-0.1 V: 94 % of Gm)
*   pd = 1 (cp_pd_tt.sp): |current into out| <= 35 pA over out = 0.18 .. 0.52 V.
* ff at -40 C needs .option rshunt=1e10 for the DC operating point (rshunt=1e12 was not enough); the
* ff transient decks start with uic instead. See doc/notes/cp-switching-offset-and-ff-convergence.md.
*
.subckt cp vap van vbp vbn ck ckb g0 g1 g2 g3 ib out pd vdd vss
* --- power down -------------------------------------------------------------------------------------
Npd_ip pdb pd vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter for the power-down switches
Npd_in pdb pd vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
* --- bias: ib diode, re-mirrored into a weak-inversion diode for the low-headroom tails ---------------
Nib    ib ib ibs vss nmos_rvt l=40n nfin=2 $ ib diode: same device as the bias core diode, 10 uA
Nib_s  ibs pdb vss vss nmos_rvt l=20n nfin=8 $ source switch: opens the ib path in power-down (~ 2 mV drop)
Nt0    tp0 ib t0s vss nmos_rvt l=40n nfin=1 $ 1/2 of the ib diode: 5 uA
Nt0_s  t0s pdb vss vss nmos_rvt l=20n nfin=4 $ source switch at the same current density as Nib_s: same drop
Ntp0   tp0 tp0 vdd vdd pmos_rvt l=40n nfin=5 $ pmos diode, 1 uA a fin
Ntp1   tn0 tp0 vdd vdd pmos_rvt l=40n nfin=4 $ 4/5: 4 uA into the tail diode
Ntd    tn0 tn0 vss vss nmos_rvt l=40n nfin=16 $ 16 fins: 0.25 uA a fin, weak inversion so the tails saturate at ~ 0.1 V
Ntd_d  tn0 pd vss vss nmos_rvt l=20n nfin=1 $ power-down: tails off
* --- split tail: 2 uA each side, steered to pair A by ck, to pair B by ckb ----------------------------
Ntl_p  tlp tn0 vss vss nmos_rvt l=40n nfin=8 $ half the tail diode: 2 uA, vap/vbp side
Ntl_n  tln tn0 vss vss nmos_rvt l=40n nfin=8 $ 2 uA, van/vbn side
NsAp   sap ck tlp vss nmos_rvt l=20n nfin=2 $ ck switch, pair A (in series with a current source: size only sets headroom)
NsAn   san ck tln vss nmos_rvt l=20n nfin=2 $ ck switch, pair A
NsBp   sbp ckb tlp vss nmos_rvt l=20n nfin=2 $ ckb switch, pair B
NsBn   sbn ckb tln vss nmos_rvt l=20n nfin=2 $ ckb switch, pair B
* --- input pairs, degenerated by an ideal resistor between the sources (no DC drop) -------------------
NiAp   dl vap sap vss nmos_slvt l=20n nfin=4 $ slvt, 4 fins: Vgs ~ 0.19 V at 2 uA leaves ~ 0.15 V for tail and switch
NiAn   dr van san vss nmos_slvt l=20n nfin=4 $ matched to NiAp
RdA    sap san {46k*res_scale} $ 46 kohm: linear to ~ 0.1 V with 2 uA a side; sets most of Gm, so Gm*R holds
NiBp   dl vbp sbp vss nmos_slvt l=20n nfin=4 $ as pair A
NiBn   dr vbn sbn vss nmos_slvt l=20n nfin=4 $ as pair A
RdB    sbp sbn {46k*res_scale} $ as RdA
* while a pair is off its sources are held at vdd: its inputs track the ring then, and a floating
* source would let the input device pull charge out of dl/dr on each ring peak
NhAp   sap ck vdd vdd pmos_rvt l=20n nfin=1 $ minimum: only holds the node while the pair is off
NhAn   san ck vdd vdd pmos_rvt l=20n nfin=1 $ same
NhBp   sbp ckb vdd vdd pmos_rvt l=20n nfin=1 $ same
NhBn   sbn ckb vdd vdd pmos_rvt l=20n nfin=1 $ same
* always-off dummies, cross-coupled: the tracking input's gate-drain feedthrough reaches dl and dr
* equally (common mode, cancelled by the output subtraction). Their far terminal is vdd: Vgs < 0, off,
* and only the gate-drain capacitance is seen from dl/dr, as from an off input device.
NdAp   dl van vdd vss nmos_slvt l=20n nfin=4 $ dummy: gate van on dl, same size as NiAp
NdAn   dr vap vdd vss nmos_slvt l=20n nfin=4 $ dummy: gate vap on dr
NdBp   dl vbn vdd vss nmos_slvt l=20n nfin=4 $ dummy: gate vbn on dl
NdBn   dr vbp vdd vss nmos_slvt l=20n nfin=4 $ dummy: gate vbp on dr
* --- diode loads -------------------------------------------------------------------------------------
Ndl    dl dl vdd vdd pmos_rvt l=40n nfin=48 $ 48 fins: first down-scaling stage (c/48), ~ 0.25 V Vsg
Ndr    dr dr vdd vdd pmos_rvt l=40n nfin=48 $ matched to Ndl
Npd_dl dl pdb vdd vdd pmos_rvt l=20n nfin=1 $ power-down: mirror off
Npd_dr dr pdb vdd vdd pmos_rvt l=20n nfin=1 $ power-down: mirror off
* --- Gm code decode: coarse thermometer from g3 g2, fine binary g1 g0 ----------------------------------
Ng0_p  g0b g0 vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Ng0_n  g0b g0 vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
Ng1_p  g1b g1 vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Ng1_n  g1b g1 vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
Ng3_p  g3b g3 vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter (tb = not g3)
Ng3_n  g3b g3 vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
* tab = nor(g2, g3): ta = g2 or g3
Nta_p1 ta1 g2 vdd vdd pmos_rvt l=20n nfin=2 $ nor2, series pmos
Nta_p2 tab g3 ta1 vdd pmos_rvt l=20n nfin=2 $ nor2, series pmos
Nta_n1 tab g2 vss vss nmos_rvt l=20n nfin=2 $ nor2
Nta_n2 tab g3 vss vss nmos_rvt l=20n nfin=2 $ nor2
Nta_ip ta tab vdd vdd pmos_rvt l=20n nfin=2 $ inverter
Nta_in ta tab vss vss nmos_rvt l=20n nfin=2 $ inverter
* tcb = nand(g2, g3): tc = g2 and g3
Ntc_p1 tcb g2 vdd vdd pmos_rvt l=20n nfin=2 $ nand2
Ntc_p2 tcb g3 vdd vdd pmos_rvt l=20n nfin=2 $ nand2
Ntc_n1 tcb g2 tc1 vss nmos_rvt l=20n nfin=2 $ nand2, series nmos
Ntc_n2 tc1 g3 vss vss nmos_rvt l=20n nfin=2 $ nand2, series nmos
Ntc_ip tc tcb vdd vdd pmos_rvt l=20n nfin=2 $ inverter
Ntc_in tc tcb vss vss nmos_rvt l=20n nfin=2 $ inverter
* --- coarse mirrors: dl -> xl, dr -> xr with c = 9 + 3*ta + 4*g3 + 5*tc pmos fins ---------------------
NcL0   xl dl vdd vdd pmos_rvt l=40n nfin=9 $ 9 fins always on: c = 9 at g3 g2 = 00
NcLa   xl cla vdd vdd pmos_rvt l=40n nfin=3 $ 3 fins switched by ta: c steps 9/12/16/21 (ratios 1.33, 1.33, 1.31)
NcLatn cla ta dl vss nmos_rvt l=20n nfin=1 $ gate switch (no DC current): minimum
NcLatp cla tab dl vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
NcLau  cla ta vdd vdd pmos_rvt l=20n nfin=1 $ holds the group off while ta = 0
NcLb   xl clb vdd vdd pmos_rvt l=40n nfin=4 $ 4 fins switched by g3: c steps 9/12/16/21 (ratios 1.33, 1.33, 1.31)
NcLbtn clb g3 dl vss nmos_rvt l=20n nfin=1 $ gate switch (no DC current): minimum
NcLbtp clb g3b dl vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
NcLbu  clb g3 vdd vdd pmos_rvt l=20n nfin=1 $ holds the group off while g3 = 0
NcLc   xl clc vdd vdd pmos_rvt l=40n nfin=5 $ 5 fins switched by tc: c steps 9/12/16/21 (ratios 1.33, 1.33, 1.31)
NcLctn clc tc dl vss nmos_rvt l=20n nfin=1 $ gate switch (no DC current): minimum
NcLctp clc tcb dl vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
NcLcu  clc tc vdd vdd pmos_rvt l=20n nfin=1 $ holds the group off while tc = 0
NcR0   xr dr vdd vdd pmos_rvt l=40n nfin=9 $ 9 fins always on: c = 9 at g3 g2 = 00
NcRa   xr cra vdd vdd pmos_rvt l=40n nfin=3 $ 3 fins switched by ta: c steps 9/12/16/21 (ratios 1.33, 1.33, 1.31)
NcRatn cra ta dr vss nmos_rvt l=20n nfin=1 $ gate switch (no DC current): minimum
NcRatp cra tab dr vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
NcRau  cra ta vdd vdd pmos_rvt l=20n nfin=1 $ holds the group off while ta = 0
NcRb   xr crb vdd vdd pmos_rvt l=40n nfin=4 $ 4 fins switched by g3: c steps 9/12/16/21 (ratios 1.33, 1.33, 1.31)
NcRbtn crb g3 dr vss nmos_rvt l=20n nfin=1 $ gate switch (no DC current): minimum
NcRbtp crb g3b dr vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
NcRbu  crb g3 vdd vdd pmos_rvt l=20n nfin=1 $ holds the group off while g3 = 0
NcRc   xr crc vdd vdd pmos_rvt l=40n nfin=5 $ 5 fins switched by tc: c steps 9/12/16/21 (ratios 1.33, 1.33, 1.31)
NcRctn crc tc dr vss nmos_rvt l=20n nfin=1 $ gate switch (no DC current): minimum
NcRctp crc tcb dr vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
NcRcu  crc tc vdd vdd pmos_rvt l=20n nfin=1 $ holds the group off while tc = 0
* mirrors from here on are 2-device stacks of l=40n (upper device shields the lower from Vds: low DIBL)
Nxla xl xl nxlm vss nmos_rvt l=40n nfin=98 $ 98 fins: second down-scaling stage (f/98), sets Gm in use (switched) to ~ 1.05 uS at code 8
Nxlb nxlm xl vss vss nmos_rvt l=40n nfin=98 $ second device of the stack
Nxra xr xr nxrm vss nmos_rvt l=40n nfin=98 $ matched to Nxl
Nxrb nxrm xr vss vss nmos_rvt l=40n nfin=98 $ second device of the stack
Npd_xl xl pd vss vss nmos_rvt l=20n nfin=1 $ power-down
Npd_xr xr pd vss vss nmos_rvt l=20n nfin=1 $ power-down
* --- vap side turned around to a pmos output: xl -> yl (1:1 in fins of 8) ------------------------------
Nyla yl xl nylm vss nmos_rvt l=40n nfin=8 $ 8 fins: the pmos output diode Npy gets the same ratio
Nylb nylm xl vss vss nmos_rvt l=40n nfin=8 $ second device of the stack
Npya yl yl npym vdd pmos_rvt l=40n nfin=8 $ 8-fin pmos diode for the output fingers
Npyb npym yl vdd vdd pmos_rvt l=40n nfin=8 $ second device of the stack
Npd_yl yl pdb vdd vdd pmos_rvt l=20n nfin=1 $ power-down
* --- output fingers: f = 13 + g0 + 2*g1, pmos sources (vap side), nmos sinks (van side) ----------------
* pmos f/8 of yl's current = (f/98)(c/48) of dl's; nmos f/98 of xr's = (f/98)(c/48) of dr's
Nop0a out yl nop0m vdd pmos_rvt l=40n nfin=13 $ 13 fins always on: f = 13 at g1 g0 = 00
Nop0b nop0m yl vdd vdd pmos_rvt l=40n nfin=13 $ second device of the stack
Non0a out xr non0m vss nmos_rvt l=40n nfin=13 $ 13 fins always on
Non0b non0m xr vss vss nmos_rvt l=40n nfin=13 $ second device of the stack
Nopg0a out pg0 nopg0m vdd pmos_rvt l=40n nfin=1 $ 1 fin(s) switched by g0: f steps 13/14/15/16
Nopg0b nopg0m pg0 vdd vdd pmos_rvt l=40n nfin=1 $ second device of the stack
Nopg0tn pg0 g0 yl vss nmos_rvt l=20n nfin=1 $ gate switch: minimum
Nopg0tp pg0 g0b yl vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
Nopg0u  pg0 g0 vdd vdd pmos_rvt l=20n nfin=1 $ holds the finger off while g0 = 0
Nong0a out ng0 nong0m vss nmos_rvt l=40n nfin=1 $ 1 fin(s) switched by g0
Nong0b nong0m ng0 vss vss nmos_rvt l=40n nfin=1 $ second device of the stack
Nong0tn ng0 g0 xr vss nmos_rvt l=20n nfin=1 $ gate switch: minimum
Nong0tp ng0 g0b xr vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
Nong0d  ng0 g0b vss vss nmos_rvt l=20n nfin=1 $ holds the finger off while g0 = 0
Nopg1a out pg1 nopg1m vdd pmos_rvt l=40n nfin=2 $ 2 fin(s) switched by g1: f steps 13/14/15/16
Nopg1b nopg1m pg1 vdd vdd pmos_rvt l=40n nfin=2 $ second device of the stack
Nopg1tn pg1 g1 yl vss nmos_rvt l=20n nfin=1 $ gate switch: minimum
Nopg1tp pg1 g1b yl vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
Nopg1u  pg1 g1 vdd vdd pmos_rvt l=20n nfin=1 $ holds the finger off while g1 = 0
Nong1a out ng1 nong1m vss nmos_rvt l=40n nfin=2 $ 2 fin(s) switched by g1
Nong1b nong1m ng1 vss vss nmos_rvt l=40n nfin=2 $ second device of the stack
Nong1tn ng1 g1 xr vss nmos_rvt l=20n nfin=1 $ gate switch: minimum
Nong1tp ng1 g1b xr vdd pmos_rvt l=20n nfin=1 $ gate switch: minimum
Nong1d  ng1 g1b vss vss nmos_rvt l=20n nfin=1 $ holds the finger off while g1 = 0
* --- wire load on every local net ---------------------------------------------------------------------
Cw_out out vss {cw}
Cw_pdb pdb vss {cw}
Cw_ibs ibs vss {cw}
Cw_t0s t0s vss {cw}
Cw_tp0 tp0 vss {cw}
Cw_tn0 tn0 vss {cw}
Cw_tlp tlp vss {cw}
Cw_tln tln vss {cw}
Cw_sap sap vss {cw}
Cw_san san vss {cw}
Cw_sbp sbp vss {cw}
Cw_sbn sbn vss {cw}
Cw_dl dl vss {cw}
Cw_dr dr vss {cw}
Cw_g0b g0b vss {cw}
Cw_g1b g1b vss {cw}
Cw_g3b g3b vss {cw}
Cw_ta1 ta1 vss {cw}
Cw_tab tab vss {cw}
Cw_ta ta vss {cw}
Cw_tcb tcb vss {cw}
Cw_tc1 tc1 vss {cw}
Cw_tc tc vss {cw}
Cw_cla cla vss {cw}
Cw_clb clb vss {cw}
Cw_clc clc vss {cw}
Cw_cra cra vss {cw}
Cw_crb crb vss {cw}
Cw_crc crc vss {cw}
Cw_nxlm nxlm vss {cw}
Cw_nxrm nxrm vss {cw}
Cw_nylm nylm vss {cw}
Cw_npym npym vss {cw}
Cw_nop0m nop0m vss {cw}
Cw_non0m non0m vss {cw}
Cw_xl xl vss {cw}
Cw_xr xr vss {cw}
Cw_yl yl vss {cw}
Cw_nopg0m nopg0m vss {cw}
Cw_nong0m nong0m vss {cw}
Cw_pg0 pg0 vss {cw}
Cw_ng0 ng0 vss {cw}
Cw_nopg1m nopg1m vss {cw}
Cw_nong1m nong1m vss {cw}
Cw_pg1 pg1 vss {cw}
Cw_ng1 ng1 vss {cw}
.ends cp
