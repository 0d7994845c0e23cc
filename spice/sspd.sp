* sspd: ping-pong sub-sampling phase detector of putbackpll.
* Figures whose deck is named scratch/... come from the one-off decks run while this block was first
* designed (2026-12-20); those decks are not kept in the repository: the stage-2 block benches replace them.
* Ports (in order):
*   vin  in   ring node p0 (~6 GHz, rail to rail); load = the lead's tap inverter (2 p / 2 n fins)
*   ck   in   from refbuf; T/H A tracks while ck is low, holds while ck is high (sample at ck rising)
*   ckb  in   from refbuf; T/H B tracks while ckb is low, holds while ckb is high
*             (each drives one 3 n + 4 p fin NOR input)
*   ib   in   10 uA bias: not used, terminated in a 2-fin nmos diode (about 0.41 V at tt)
*   vap  out  held x = not(vin) of A (the tap output, loaded by a self-biased inverter)
*   van  out  held mid-level m of A (self-biased replica), through a matched switch and capacitor
*   vbp, vbn  out  the same for B. vap-van and vbp-vbn are about 0 in lock, within -0.19..+0.14 V
*             (tt) over a ring period; common level = m (0.35 V at tt). Hold caps 1 fF each.
*   pd   in   1 = power down: switches open (both T/H hold), self-biased inverters cut by header and
*             footer, m = 0; static current 3.4 nA tt, 34 nA ss (the ib diode still sinks the 10 uA)
*   vdd, vss  supplies
* Characteristic (in lock the loop sits at the zero with negative slope: p0 rising, x falling, at
* the sample edge): vap-van against the phase of p0's rising crossing before ck's rising edge is a
* trapezoid; at tt it falls from +128 mV at 18 ps before the zero through 0 to -162 mV 17 ps after,
* is flat at -189 mV from about 25 to 65 ps, rises through 0 near 84 ps, flat at +144 mV from about
* 100 to 145 ps (ring period 166.7 ps). Linear region about +-12 ps (+-0.45 rad) about the zero.
* Measured (decks scratch/ss_tt.sp, ss_ss.sp, ss_ff.sp made by mk.py: refbuf clocks, a 30 ps
* edge pulse through 100 Ohm into p0 whose phase slides one ring period over 32 reference cycles;
* held value read 150 ps after each clock edge, droop to 1.95 ns; .option rshunt=1e10 needed at ff):
*   corner             Kpd (V/rad)  zero (ps)  B-A zero (ps)  droop (mV)  power
*   tt  0.70 V  25 C     0.265        -1.1        0.04          0.05       38 uW
*   ss  0.665 V 125 C    0.206        -2.1       -0.02          0.20       28 uW
*   ff  0.735 V -40 C    0.329        -1.4       -0.03          0.07       55 uW
*   zero: p0's rising crossing this long AFTER the clock's rising edge (negative = after); B-A is
*   measured against each T/H's own clock, so refbuf's ck-to-ckb spacing error (+1.0 ps tt) adds
*   to it in the loop. Kpd spread -22 % / +24 % about tt: not within +-10 %
*   (doc/notes/sspd-kpd-corner-spread.md). Exact 6 GHz check at tt (kick_tt_0_-11.sp): zero at
*   -1.08 ps (A) and -1.12 ps (B). Kickback at tt (kick_tt_*): net charge into p0 0.05 aC per clock
*   edge, p0 crossing times move by 0.4 fs peak to peak with the clock phase (100 Ohm source).
*   Wire load doubled (cw = 0.3 fF, tt, ss_tt_cw03.sp): Kpd 0.243 V/rad (-8 %), zero -1.8 ps.
*   Not measured: N other than 24, noise, mismatch offset.
.subckt sspd vin ck ckb ib vap van vbp vbn pd vdd vss
* tap inverter (fixed by the lead, identical to div2's): x = not(vin)
Nmtp x vin vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: fixed tap size, equal ring loads (review R1)
Nmtn x vin vss vss nmos_rvt l=20n nfin=2 $ 2 fins: fixed tap size
* self-biased replica of the tap: m = its switching threshold; pd opens the header and grounds m
Nmhp mh pd vdd vdd pmos_rvt l=20n nfin=12 $ 12 fins: pd header of the self-biased inverters, drop of a few mV
Nmrp m m mh vdd pmos_rvt l=20n nfin=2 $ 2 fins: replica of the tap pmos
Nmrn m m ml vss nmos_rvt l=20n nfin=2 $ 2 fins: replica of the tap nmos
Nmfn ml pdb vss vss nmos_rvt l=20n nfin=12 $ 12 fins: pd footer of the self-biased inverters; with the header no current flows in power down
Nmpi pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: pdb for the footer, static
Nmni pdb pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: pdb for the footer, static
Nmrd m pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds m at 0 in power down (no current: header and footer off)
* switch drives: ga = nor(ck, pd) is high (A tracks) while ck is low; gb likewise from ckb
Nmgap gas ck vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: series pull-up of the nor, turns A on
Nmgap2 ga pd gas vdd pmos_rvt l=20n nfin=4 $ 4 fins: pd in series
Nmgan ga ck vss vss nmos_rvt l=20n nfin=3 $ 3 fins: fast fall of ga = A's sampling edge
Nmgan2 ga pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds ga low in power down
Nmgbp gbs ckb vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as A
Nmgbp2 gb pd gbs vdd pmos_rvt l=20n nfin=4 $ 4 fins: as A
Nmgbn gb ckb vss vss nmos_rvt l=20n nfin=3 $ 3 fins: as A
Nmgbn2 gb pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: as A
* load: a self-biased inverter (input tied to output) of 4 fins each side on x, and the same on m.
* The tap then works as an amplifier of gain gm(tap)/g(load) ~ 2/4 about the threshold, a ratio of
* like devices at the same bias, so the slope of x at the crossing follows the ring's own slope
Nmdhp x x mh vdd pmos_rvt l=20n nfin=4 $ 4 fins: load on x, small-signal gain of the tap 2/4, Kpd near 0.3 V/rad
Nmdhn x x ml vss nmos_rvt l=20n nfin=4 $ 4 fins: equal to the pmos, level at the tap threshold
Nmdmp m m mh vdd pmos_rvt l=20n nfin=4 $ 4 fins: matched to Nmdhp, so m sees the same network
Nmdmn m m ml vss nmos_rvt l=20n nfin=4 $ 4 fins: matched to Nmdhn
* complements for the pmos halves of the switches
Nmiap gab ga vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the two A pmos switch gates
Nmian gab ga vss vss nmos_rvt l=20n nfin=2 $ 2 fins: fast rise of gab, the pmos turn-off
Nmibp gbb gb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as A
Nmibn gbb gb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as A
* matched transmission-gate switches (on while ga high / gab low)
Nmsap x ga vap vss nmos_slvt l=20n nfin=4 $ 4 fins slvt: low on-resistance, so the 1 fF tracks x with little lag
Nmsan m ga van vss nmos_slvt l=20n nfin=4 $ 4 fins: matched to Nmsap
Nmsbp x gb vbp vss nmos_slvt l=20n nfin=4 $ 4 fins: as A
Nmsbn m gb vbn vss nmos_slvt l=20n nfin=4 $ 4 fins: as A
Nmsapp x gab vap vdd pmos_slvt l=20n nfin=4 $ 4 fins pmos half: passes the high half of x as well as the nmos the low half
Nmsanp m gab van vdd pmos_slvt l=20n nfin=4 $ 4 fins: matched to Nmsapp
Nmsbpp x gbb vbp vdd pmos_slvt l=20n nfin=4 $ 4 fins: as A
Nmsbnp m gbb vbn vdd pmos_slvt l=20n nfin=4 $ 4 fins: as A
* hold capacitors
Chap vap vss {1f*cap_scale} $ 1 fF: kT/C 2 mV rms (0.2 ps a sample), droop < 0.5 mV at ss
Chan van vss {1f*cap_scale} $ matched to Chap
Chbp vbp vss {1f*cap_scale} $ as A
Chbn vbn vss {1f*cap_scale} $ as A
* ib is not used: terminated in a diode so the bias output stays defined
Nmib ib ib vss vss nmos_rvt l=20n nfin=2 $ 2 fins: diode load for the unused 10 uA bias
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
