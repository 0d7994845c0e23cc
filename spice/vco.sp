* vco: three-stage current-starved ring oscillator of putbackpll with a 4-bit band bank.
* Figures whose deck is named scratch/... come from the one-off decks run while this block was first
* designed (2026-12-20); those decks are not kept in the repository: the stage-2 block benches replace them.
* Ports (in order):
*   vctl  input   control voltage from the loop filter, usable 0.18 V .. vdd-0.18 V; gate load only;
*                 frequency RISES with vctl
*   ib    input   bias current, nominally 10 uA sourced by the bias block into a diode here
*   b0..b3 input  band code, full-swing CMOS; b3..b0 = 15 is the SLOWEST band, 0 the fastest
*   pd    input   1 = power down: ring stopped, p0/p1/p2 held low, bias branches cut
*   p0 p1 p2 output ring nodes (p0 -> p1 -> p2 -> p0), full swing; p0 drives sspd and div2 tap
*                 inverters (outside), p1 drives outbuf, dummy tap inverters inside: one on p1, two on p2
*   vdd vss supplies
* Topology: ib mirror (8 x ib fixed) + degenerated slvt NMOS V-to-I on vctl (Rn) sum in a slvt PMOS
* diode (vbp); a 1:1 copy sets the NMOS diode (vbn); each stage is header (vbp) / inverter (l=40n) /
* footer (vbn). Band bank: MOS varactors (l=160n, NMOS and PMOS per cell so the load covers the whole
* swing) in 15 cells, cell S sized T0 * prod_{i in S} (r^(2^i) - 1) with r = 1.055 and enabled by
* AND(b_i, i in S) (transmission-gate decode), so the period is ~ T0 * r^code: geometric steps.
* Measured: vco bench, loads as in use (p0: two tap inverters each into {cw} and a second tap
* inverter; p1: outbuf with 50 fF*cap_scale; ib ideal 10 uA/res_scale). One deck a point, written by
* scratch/mkbench.py (python3 mkbench.py <corner> vco.sp outbuf.sp <band> <lo|mid|hi>) and run by
* run.sh; results in tab_<corner>.txt (vdd ramped from 0 in 5 ps; trap, tmax 2 ps; f from 4 periods of
* p0 after 0.8 ns). Frequencies in GHz at vctl = 0.18 V, vdd/2, vdd-0.18 V:
*   tt 0.70 V 25 C:  band: f(0.18) f(0.35) f(0.52)
*      0: 8.25 9.30 10.00 |  1: 7.81 8.80 9.46 |  2: 7.40 8.34 8.97 |  3: 7.00 7.89 8.49
*      4: 6.64 7.48 8.04 |  5: 6.29 7.08 7.61 |  6: 5.97 6.72 7.22 |  7: 5.63 6.35 6.82
*      8: 5.37 6.06 6.49 |  9: 5.08 5.72 6.14 | 10: 4.87 5.42 5.82 | 11: 4.60 5.12 5.50
*     12: 4.39 4.88 5.24 | 13: 4.16 4.62 4.96 | 14: 3.94 4.38 4.71 | 15: 3.71 4.18 4.43
*   ss 0.665 V 125 C:  band: f(0.18) f(0.3325) f(0.485)
*      0: 7.01 7.49 7.81 |  1: 6.67 7.12 7.42 |  2: 6.36 6.78 7.07 |  3: 6.05 6.44 6.72
*      4: 5.75 6.13 6.39 |  5: 5.47 5.83 6.08 |  6: 5.22 5.55 5.79 |  7: 4.94 5.26 5.48
*      8: 4.78 5.04 5.25 |  9: 4.53 4.78 4.98 | 10: 4.31 4.54 4.73 | 11: 4.09 4.35 4.48
*     12: 3.92 4.16 4.28 | 13: 3.72 3.95 4.11 | 14: 3.54 3.76 3.91 | 15: 3.34 3.55 3.69
*   ff 0.735 V -40 C:  band: f(0.18) f(0.3675) f(0.555)
*      0: 8.97 10.87 12.22 |  1: 8.42 10.20 11.47 |  2: 7.93 9.61 10.80 |  3: 7.44 9.04 10.16
*      4: 7.00 8.51 9.57 |  5: 6.59 8.01 9.01 |  6: 6.22 7.57 8.51 |  7: 5.84 7.10 7.99
*      8: 5.54 6.74 7.57 |  9: 5.21 6.34 7.13 | 10: 4.91 5.98 6.73 | 11: 4.61 5.64 6.33
*     12: 4.38 5.35 6.01 | 13: 4.19 5.05 5.66 | 14: 3.96 4.77 5.37 | 15: 3.71 4.47 5.03
* Key figures (same decks; analyse.py prints them from tab_<corner>.txt):
*   span (band 15 at 0.18 V .. band 0 at vdd-0.18 V): tt 3.71-10.00, ss 3.34-7.81, ff 3.71-12.22 GHz
*   band steps at vdd/2: tt 4.7-5.9 %, ss 4.4-6.0 %, ff 5.3-6.7 % (10 of 15 steps above 6 % at ff)
*   overlap of adjacent bands / step: tt >= 2.0, ss >= 0.73, ff >= 3.5
*   tuning about f(vdd/2): tt -9.9..-11.4 % / +5.8..+7.5 %, ss -5.0..-6.4 % / +2.8..+4.3 % (below the
*   +-6.6 % target), ff -16.9..-18.2 % / +12.2..+12.5 %
*   6.0 GHz: tt band 8 at vctl ~0.34 V, ss band 4 at ~0.28 V, ff band 10 at ~0.37 V; Kvco there
*   (lower/upper half of the range): tt 4.0/2.6, ss 2.5/1.7 (band 4), ff 5.7/4.0 GHz/V (band 10);
*   local Kvco is NOT within +-7 % of the chord (upper half ~0.65 of lower half)
*   power of this block at ~6 GHz (vdd of the vco only, bias branches included, vctl = vdd/2):
*   tt 0.81 mW, ss 0.52 mW, ff 1.25 mW
.subckt vco vctl ib b0 b1 b2 b3 pd p0 p1 p2 vdd vss
Nib ib ib vss vss nmos_rvt l=40n nfin=2 $ diode for ib = 10 uA (the bias sources it); l=40n for flicker
Nfix vbp ib nf vss nmos_rvt l=40n nfin=16 $ 8 x ib = 80 uA fixed part of the vbp current: sets the band frequencies
Nfe nf pdb vss vss nmos_rvt l=20n nfin=16 $ pd switch of the fixed branch, as wide as Nfix so it drops little
Nvn vbp vctl ns vss nmos_slvt l=40n nfin=48 $ V-to-I: slvt so it conducts from vctl = 0.18 V; 48 fins keep vgs small, Rn dominates
Rn ns nse {4k*res_scale} $ degeneration: the tuning current is ~(vctl - vgs)/Rn, so it sets Kvco and linearises it
Nne nse pdb vss vss nmos_rvt l=20n nfin=8 $ pd switch of the V-to-I branch
Npd vbp vbp vdd vdd pmos_slvt l=40n nfin=32 $ vbp diode: slvt and wide so vbp sits high (about 0.4 V), leaving Nvn drain headroom
Npc vbn vbp vdd vdd pmos_slvt l=40n nfin=32 $ copies the vbp current 1:1 into the vbn diode
Nnd vbn vbn vss vss nmos_rvt l=40n nfin=8 $ vbn diode for the footers
Npu vbp pdb vdd vdd pmos_rvt l=20n nfin=2 $ pd: pulls vbp to vdd, headers off
Nnu vbn pd vss vss nmos_rvt l=20n nfin=2 $ pd: pulls vbn to vss, footers off
Nip pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ pd inverter: pdb for the branch switches
Nin pdb pd vss vss nmos_rvt l=20n nfin=1 $ pd inverter: pdb for the branch switches
Nc0p b0c b0 vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nc0n b0c b0 vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nt0p b0t b0c vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nt0n b0t b0c vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nc1p b1c b1 vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nc1n b1c b1 vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nt1p b1t b1c vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nt1n b1t b1c vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nc2p b2c b2 vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nc2n b2c b2 vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nt2p b2t b2c vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nt2n b2t b2c vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nc3p b3c b3 vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nc3n b3c b3 vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: complement line (drives nmos varactor channels)
Nt3p b3t b3c vdd vdd pmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nt3n b3t b3c vss vss nmos_rvt l=20n nfin=4 $ band bit buffer: true line (drives pmos varactor channels)
Nge01p e01t b1c b0t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge01n e01t b1t b0t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge01z e01t b1c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie01p e01c e01t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie01n e01c e01t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge02p e02t b2c b0t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge02n e02t b2t b0t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge02z e02t b2c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie02p e02c e02t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie02n e02c e02t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge03p e03t b3c b0t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge03n e03t b3t b0t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge03z e03t b3c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie03p e03c e03t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie03n e03c e03t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge12p e12t b2c b1t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge12n e12t b2t b1t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge12z e12t b2c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie12p e12c e12t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie12n e12c e12t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge13p e13t b3c b1t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge13n e13t b3t b1t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge13z e13t b3c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie13p e13c e13t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie13n e13c e13t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge23p e23t b3c b2t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge23n e23t b3t b2t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge23z e23t b3c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie23p e23c e23t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie23n e23c e23t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge012p e012t b2c e01t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge012n e012t b2t e01t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge012z e012t b2c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie012p e012c e012t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie012n e012c e012t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge013p e013t b3c e01t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge013n e013t b3t e01t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge013z e013t b3c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie013p e013c e013t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie013n e013c e013t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge023p e023t b3c e02t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge023n e023t b3t e02t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge023z e023t b3c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie023p e023c e023t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie023n e023c e023t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge123p e123t b3c e12t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge123n e123t b3t e12t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge123z e123t b3c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie123p e123c e123t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie123n e123c e123t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nge0123p e0123t b3c e012t vdd pmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge0123n e0123t b3t e012t vss nmos_rvt l=20n nfin=2 $ decode: transmission-gate AND of the lower product with the next bit
Nge0123z e0123t b3c vss vss nmos_rvt l=20n nfin=2 $ decode: holds the AND output low when the bit is 0 (no floating node)
Nie0123p e0123c e0123t vdd vdd pmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nie0123n e0123c e0123t vss vss nmos_rvt l=20n nfin=2 $ decode: complement of the AND output
Nh0 h0 vbp vdd vdd pmos_slvt l=40n nfin=512 $ header: 16 x the vbp diode; the starving device that sets the pull-up current; slvt to mirror Npd
Np0 p1 p0 h0 vdd pmos_rvt l=40n nfin=128 $ inverter pmos: l=40n for flicker; 128 fins so the header, not it, sets the edge
Nn0 p1 p0 f0 vss nmos_rvt l=40n nfin=128 $ inverter nmos: l=40n for flicker; as wide as the pmos
Nf0 f0 vbn vss vss nmos_rvt l=40n nfin=320 $ footer: 40 x vbn diode, pull-down current equal to the header pull-up
Nfz0 f0 pd vss vss nmos_rvt l=20n nfin=1 $ pd: holds the footer node at vss (no floating node in power-down)
Nvn_0_0 b0c p1 b0c vss nmos_rvt l=160n nfin=9 $ band cell b0: 9 fins ~ T0 * (r^1 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_0_0 b0t p1 b0t vdd pmos_rvt l=160n nfin=9 $ band cell b0: 9 fins ~ T0 * (r^1 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_1_0 b1c p1 b1c vss nmos_rvt l=160n nfin=18 $ band cell b1: 18 fins ~ T0 * (r^2 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_1_0 b1t p1 b1t vdd pmos_rvt l=160n nfin=18 $ band cell b1: 18 fins ~ T0 * (r^2 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_2_0 b2c p1 b2c vss nmos_rvt l=160n nfin=38 $ band cell b2: 38 fins ~ T0 * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_2_0 b2t p1 b2t vdd pmos_rvt l=160n nfin=38 $ band cell b2: 38 fins ~ T0 * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_3_0 b3c p1 b3c vss nmos_rvt l=160n nfin=84 $ band cell b3: 84 fins ~ T0 * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_3_0 b3t p1 b3t vdd pmos_rvt l=160n nfin=84 $ band cell b3: 84 fins ~ T0 * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_01_0 e01c p1 e01c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_01_0 e01t p1 e01t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_02_0 e02c p1 e02c vss nmos_rvt l=160n nfin=2 $ band cell b0&b2: 2 fins ~ T0 * (r^1 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_02_0 e02t p1 e02t vdd pmos_rvt l=160n nfin=2 $ band cell b0&b2: 2 fins ~ T0 * (r^1 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_03_0 e03c p1 e03c vss nmos_rvt l=160n nfin=5 $ band cell b0&b3: 5 fins ~ T0 * (r^1 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_03_0 e03t p1 e03t vdd pmos_rvt l=160n nfin=5 $ band cell b0&b3: 5 fins ~ T0 * (r^1 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_12_0 e12c p1 e12c vss nmos_rvt l=160n nfin=4 $ band cell b1&b2: 4 fins ~ T0 * (r^2 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_12_0 e12t p1 e12t vdd pmos_rvt l=160n nfin=4 $ band cell b1&b2: 4 fins ~ T0 * (r^2 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_13_0 e13c p1 e13c vss nmos_rvt l=160n nfin=10 $ band cell b1&b3: 10 fins ~ T0 * (r^2 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_13_0 e13t p1 e13t vdd pmos_rvt l=160n nfin=10 $ band cell b1&b3: 10 fins ~ T0 * (r^2 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_23_0 e23c p1 e23c vss nmos_rvt l=160n nfin=20 $ band cell b2&b3: 20 fins ~ T0 * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_23_0 e23t p1 e23t vdd pmos_rvt l=160n nfin=20 $ band cell b2&b3: 20 fins ~ T0 * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_012_0 e012c p1 e012c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b2: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_012_0 e012t p1 e012t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b2: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_013_0 e013c p1 e013c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_013_0 e013t p1 e013t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_023_0 e023c p1 e023c vss nmos_rvt l=160n nfin=1 $ band cell b0&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_023_0 e023t p1 e023t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_123_0 e123c p1 e123c vss nmos_rvt l=160n nfin=2 $ band cell b1&b2&b3: 2 fins ~ T0 * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_123_0 e123t p1 e123t vdd pmos_rvt l=160n nfin=2 $ band cell b1&b2&b3: 2 fins ~ T0 * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_0123_0 e0123c p1 e0123c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_0123_0 e0123t p1 e0123t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_fx_0 vss p1 vss vss nmos_rvt l=160n nfin=47 $ fixed MOS load (always on): puts the fastest band at ~9.3 GHz at tt
Nvp_fx_0 vdd p1 vdd vdd pmos_rvt l=160n nfin=47 $ fixed MOS load (always on): puts the fastest band at ~9.3 GHz at tt
Npdn0 p1 pd vss vss nmos_rvt l=20n nfin=2 $ pd: holds the ring node low (ring stopped)
Nh1 h1 vbp vdd vdd pmos_slvt l=40n nfin=512 $ header: 16 x the vbp diode; the starving device that sets the pull-up current; slvt to mirror Npd
Np1 p2 p1 h1 vdd pmos_rvt l=40n nfin=128 $ inverter pmos: l=40n for flicker; 128 fins so the header, not it, sets the edge
Nn1 p2 p1 f1 vss nmos_rvt l=40n nfin=128 $ inverter nmos: l=40n for flicker; as wide as the pmos
Nf1 f1 vbn vss vss nmos_rvt l=40n nfin=320 $ footer: 40 x vbn diode, pull-down current equal to the header pull-up
Nfz1 f1 pd vss vss nmos_rvt l=20n nfin=1 $ pd: holds the footer node at vss (no floating node in power-down)
Nvn_0_1 b0c p2 b0c vss nmos_rvt l=160n nfin=9 $ band cell b0: 9 fins ~ T0 * (r^1 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_0_1 b0t p2 b0t vdd pmos_rvt l=160n nfin=9 $ band cell b0: 9 fins ~ T0 * (r^1 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_1_1 b1c p2 b1c vss nmos_rvt l=160n nfin=18 $ band cell b1: 18 fins ~ T0 * (r^2 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_1_1 b1t p2 b1t vdd pmos_rvt l=160n nfin=18 $ band cell b1: 18 fins ~ T0 * (r^2 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_2_1 b2c p2 b2c vss nmos_rvt l=160n nfin=38 $ band cell b2: 38 fins ~ T0 * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_2_1 b2t p2 b2t vdd pmos_rvt l=160n nfin=38 $ band cell b2: 38 fins ~ T0 * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_3_1 b3c p2 b3c vss nmos_rvt l=160n nfin=84 $ band cell b3: 84 fins ~ T0 * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_3_1 b3t p2 b3t vdd pmos_rvt l=160n nfin=84 $ band cell b3: 84 fins ~ T0 * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_01_1 e01c p2 e01c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_01_1 e01t p2 e01t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_02_1 e02c p2 e02c vss nmos_rvt l=160n nfin=2 $ band cell b0&b2: 2 fins ~ T0 * (r^1 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_02_1 e02t p2 e02t vdd pmos_rvt l=160n nfin=2 $ band cell b0&b2: 2 fins ~ T0 * (r^1 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_03_1 e03c p2 e03c vss nmos_rvt l=160n nfin=5 $ band cell b0&b3: 5 fins ~ T0 * (r^1 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_03_1 e03t p2 e03t vdd pmos_rvt l=160n nfin=5 $ band cell b0&b3: 5 fins ~ T0 * (r^1 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_12_1 e12c p2 e12c vss nmos_rvt l=160n nfin=4 $ band cell b1&b2: 4 fins ~ T0 * (r^2 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_12_1 e12t p2 e12t vdd pmos_rvt l=160n nfin=4 $ band cell b1&b2: 4 fins ~ T0 * (r^2 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_13_1 e13c p2 e13c vss nmos_rvt l=160n nfin=10 $ band cell b1&b3: 10 fins ~ T0 * (r^2 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_13_1 e13t p2 e13t vdd pmos_rvt l=160n nfin=10 $ band cell b1&b3: 10 fins ~ T0 * (r^2 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_23_1 e23c p2 e23c vss nmos_rvt l=160n nfin=20 $ band cell b2&b3: 20 fins ~ T0 * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_23_1 e23t p2 e23t vdd pmos_rvt l=160n nfin=20 $ band cell b2&b3: 20 fins ~ T0 * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_012_1 e012c p2 e012c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b2: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_012_1 e012t p2 e012t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b2: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_013_1 e013c p2 e013c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_013_1 e013t p2 e013t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_023_1 e023c p2 e023c vss nmos_rvt l=160n nfin=1 $ band cell b0&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_023_1 e023t p2 e023t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_123_1 e123c p2 e123c vss nmos_rvt l=160n nfin=2 $ band cell b1&b2&b3: 2 fins ~ T0 * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_123_1 e123t p2 e123t vdd pmos_rvt l=160n nfin=2 $ band cell b1&b2&b3: 2 fins ~ T0 * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_0123_1 e0123c p2 e0123c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_0123_1 e0123t p2 e0123t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_fx_1 vss p2 vss vss nmos_rvt l=160n nfin=47 $ fixed MOS load (always on): puts the fastest band at ~9.3 GHz at tt
Nvp_fx_1 vdd p2 vdd vdd pmos_rvt l=160n nfin=47 $ fixed MOS load (always on): puts the fastest band at ~9.3 GHz at tt
Npdn1 p2 pd vss vss nmos_rvt l=20n nfin=2 $ pd: holds the ring node low (ring stopped)
Nh2 h2 vbp vdd vdd pmos_slvt l=40n nfin=512 $ header: 16 x the vbp diode; the starving device that sets the pull-up current; slvt to mirror Npd
Np2 p0 p2 h2 vdd pmos_rvt l=40n nfin=128 $ inverter pmos: l=40n for flicker; 128 fins so the header, not it, sets the edge
Nn2 p0 p2 f2 vss nmos_rvt l=40n nfin=128 $ inverter nmos: l=40n for flicker; as wide as the pmos
Nf2 f2 vbn vss vss nmos_rvt l=40n nfin=320 $ footer: 40 x vbn diode, pull-down current equal to the header pull-up
Nfz2 f2 pd vss vss nmos_rvt l=20n nfin=1 $ pd: holds the footer node at vss (no floating node in power-down)
Nvn_0_2 b0c p0 b0c vss nmos_rvt l=160n nfin=9 $ band cell b0: 9 fins ~ T0 * (r^1 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_0_2 b0t p0 b0t vdd pmos_rvt l=160n nfin=9 $ band cell b0: 9 fins ~ T0 * (r^1 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_1_2 b1c p0 b1c vss nmos_rvt l=160n nfin=18 $ band cell b1: 18 fins ~ T0 * (r^2 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_1_2 b1t p0 b1t vdd pmos_rvt l=160n nfin=18 $ band cell b1: 18 fins ~ T0 * (r^2 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_2_2 b2c p0 b2c vss nmos_rvt l=160n nfin=38 $ band cell b2: 38 fins ~ T0 * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_2_2 b2t p0 b2t vdd pmos_rvt l=160n nfin=38 $ band cell b2: 38 fins ~ T0 * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_3_2 b3c p0 b3c vss nmos_rvt l=160n nfin=84 $ band cell b3: 84 fins ~ T0 * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_3_2 b3t p0 b3t vdd pmos_rvt l=160n nfin=84 $ band cell b3: 84 fins ~ T0 * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_01_2 e01c p0 e01c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_01_2 e01t p0 e01t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_02_2 e02c p0 e02c vss nmos_rvt l=160n nfin=2 $ band cell b0&b2: 2 fins ~ T0 * (r^1 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_02_2 e02t p0 e02t vdd pmos_rvt l=160n nfin=2 $ band cell b0&b2: 2 fins ~ T0 * (r^1 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_03_2 e03c p0 e03c vss nmos_rvt l=160n nfin=5 $ band cell b0&b3: 5 fins ~ T0 * (r^1 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_03_2 e03t p0 e03t vdd pmos_rvt l=160n nfin=5 $ band cell b0&b3: 5 fins ~ T0 * (r^1 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_12_2 e12c p0 e12c vss nmos_rvt l=160n nfin=4 $ band cell b1&b2: 4 fins ~ T0 * (r^2 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_12_2 e12t p0 e12t vdd pmos_rvt l=160n nfin=4 $ band cell b1&b2: 4 fins ~ T0 * (r^2 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_13_2 e13c p0 e13c vss nmos_rvt l=160n nfin=10 $ band cell b1&b3: 10 fins ~ T0 * (r^2 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_13_2 e13t p0 e13t vdd pmos_rvt l=160n nfin=10 $ band cell b1&b3: 10 fins ~ T0 * (r^2 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_23_2 e23c p0 e23c vss nmos_rvt l=160n nfin=20 $ band cell b2&b3: 20 fins ~ T0 * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_23_2 e23t p0 e23t vdd pmos_rvt l=160n nfin=20 $ band cell b2&b3: 20 fins ~ T0 * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_012_2 e012c p0 e012c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b2: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_012_2 e012t p0 e012t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b2: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_013_2 e013c p0 e013c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_013_2 e013t p0 e013t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_023_2 e023c p0 e023c vss nmos_rvt l=160n nfin=1 $ band cell b0&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_023_2 e023t p0 e023t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_123_2 e123c p0 e123c vss nmos_rvt l=160n nfin=2 $ band cell b1&b2&b3: 2 fins ~ T0 * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_123_2 e123t p0 e123t vdd pmos_rvt l=160n nfin=2 $ band cell b1&b2&b3: 2 fins ~ T0 * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_0123_2 e0123c p0 e0123c vss nmos_rvt l=160n nfin=1 $ band cell b0&b1&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; nmos varactor, on when its complement line is low
Nvp_0123_2 e0123t p0 e0123t vdd pmos_rvt l=160n nfin=1 $ band cell b0&b1&b2&b3: 1 fins ~ T0 * (r^1 - 1) * (r^2 - 1) * (r^4 - 1) * (r^8 - 1), r = 1.055; pmos varactor, on when its true line is high
Nvn_fx_2 vss p0 vss vss nmos_rvt l=160n nfin=47 $ fixed MOS load (always on): puts the fastest band at ~9.3 GHz at tt
Nvp_fx_2 vdd p0 vdd vdd pmos_rvt l=160n nfin=47 $ fixed MOS load (always on): puts the fastest band at ~9.3 GHz at tt
Npdn2 p0 pd vss vss nmos_rvt l=20n nfin=2 $ pd: holds the ring node low (ring stopped)
Nd1p d1 p1 vdd vdd pmos_rvt l=20n nfin=2 $ dummy tap inverter (as sspd/div2/outbuf input) to equalise node loads
Nd1n d1 p1 vss vss nmos_rvt l=20n nfin=2 $ dummy tap inverter (as sspd/div2/outbuf input) to equalise node loads
Nd2p d2 p2 vdd vdd pmos_rvt l=20n nfin=2 $ dummy tap inverter (as sspd/div2/outbuf input) to equalise node loads
Nd2n d2 p2 vss vss nmos_rvt l=20n nfin=2 $ dummy tap inverter (as sspd/div2/outbuf input) to equalise node loads
Nd3p d3 p2 vdd vdd pmos_rvt l=20n nfin=2 $ dummy tap inverter (as sspd/div2/outbuf input) to equalise node loads
Nd3n d3 p2 vss vss nmos_rvt l=20n nfin=2 $ dummy tap inverter (as sspd/div2/outbuf input) to equalise node loads
Cw_b0c b0c vss {cw}
Cw_b0t b0t vss {cw}
Cw_b1c b1c vss {cw}
Cw_b1t b1t vss {cw}
Cw_b2c b2c vss {cw}
Cw_b2t b2t vss {cw}
Cw_b3c b3c vss {cw}
Cw_b3t b3t vss {cw}
Cw_d1 d1 vss {cw}
Cw_d2 d2 vss {cw}
Cw_d3 d3 vss {cw}
Cw_e0123c e0123c vss {cw}
Cw_e0123t e0123t vss {cw}
Cw_e012c e012c vss {cw}
Cw_e012t e012t vss {cw}
Cw_e013c e013c vss {cw}
Cw_e013t e013t vss {cw}
Cw_e01c e01c vss {cw}
Cw_e01t e01t vss {cw}
Cw_e023c e023c vss {cw}
Cw_e023t e023t vss {cw}
Cw_e02c e02c vss {cw}
Cw_e02t e02t vss {cw}
Cw_e03c e03c vss {cw}
Cw_e03t e03t vss {cw}
Cw_e123c e123c vss {cw}
Cw_e123t e123t vss {cw}
Cw_e12c e12c vss {cw}
Cw_e12t e12t vss {cw}
Cw_e13c e13c vss {cw}
Cw_e13t e13t vss {cw}
Cw_e23c e23c vss {cw}
Cw_e23t e23t vss {cw}
Cw_f0 f0 vss {cw}
Cw_f1 f1 vss {cw}
Cw_f2 f2 vss {cw}
Cw_h0 h0 vss {cw}
Cw_h1 h1 vss {cw}
Cw_h2 h2 vss {cw}
Cw_nf nf vss {cw}
Cw_ns ns vss {cw}
Cw_nse nse vss {cw}
Cw_p0 p0 vss {cw}
Cw_p1 p1 vss {cw}
Cw_p2 p2 vss {cw}
Cw_pdb pdb vss {cw}
Cw_vbn vbn vss {cw}
Cw_vbp vbp vss {cw}
.ends vco
