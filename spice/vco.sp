* vco: starved ring oscillator with a binary band bank
.subckt vco vctl ib b0 b1 b2 b3 pd p0 p1 p2 vdd vss
* power-down inverter
Npdip pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ static: drives the power-down switch gates
Npdin pdb pd vss vss nmos_rvt l=20n nfin=1 $ static
* The bias path's white noise reaches every footer and header, so it runs at a large current, each
* device at the current density that sets its bias voltage (doc/notes/vco-bias-path-noise.md).
* fixed current, vgs of Nrefd over Rref
* Nrefd carries ib and a copy of sum, so ib's supply and temperature slopes reach ref only in part.
Nrefd ib ref vss vss nmos_slvt l=40n nfin=768 $ 768 fins: weak inversion, its vgs falls with temperature and offsets the tuning branch's rise
Nreff sum ib ref vss nmos_slvt l=40n nfin=512 $ 512 fins: small vgs keeps ib near 0.35 V, headroom for the bias output at 0.63 V
Rref ref vss {1k*res_scale} $ 1 kohm: about 175 uA of the 290 uA summed in Nsum at tt; scales as 1/R like Rtune, so Kvco/f holds over R
Nrefb ib sum vdd vdd pmos_slvt l=40n nfin=192 $ 192 fins: feeds Nrefd about twice ib, so ib's supply slope reaches ref only in part
Nibz ib pd vss vss nmos_rvt l=20n nfin=16 $ pd: turns Nreff off against ib's 80 uA
* tuning current, a flipped follower
* Ndeg's current is held, so deg follows vctl one for one and the slope is 1/Rtune down to 0.18 V.
Ndeg foldn vctl deg vss nmos_slvt l=40n nfin=384 $ 384 fins: vgs small enough that deg stays above 0 V at vctl = 0.18 V, -40 C
Nfoldb fold sum vdd vdd pmos_slvt l=40n nfin=16 $ 16 fins: about 12 uA through Ndeg, below the Rtune current at the foot of the range; from sum, which carries no tuning current, so no loop closes through vbn and vbp
Nfold deg fold vdd vdd pmos_slvt l=40n nfin=384 $ 384 fins: low vsg keeps fold high, drain room for Ndeg at the top of the range
Nfoldc vbn fold vdd vdd pmos_slvt l=40n nfin=576 $ copy x1.5 of Nfold into the footer diode: sets Kvco with Rtune
Rtune deg vss {2.5k*res_scale} $ 2.5 kohm: Kvco about 0.7 f per volt, per-band tuning over 8 % at ss
Ntunes foldn pd fold vdd pmos_slvt l=20n nfin=32 $ pd: opens the follower, so Rtune takes deg to vss; a pmos, as fold sits near 0.5 V; 32 fins pass Ndeg's current with little drop
Nfoldu fold pdb vdd vdd pmos_rvt l=20n nfin=1 $ pd: holds fold high, Nfold and Nfoldc off
* supply slope
* A starved ring slows as vdd rises, so this current rises with vdd.
Rsupply sum supsw {3.75k*res_scale} $ 3.75 kohm: about 115 uA at tt, sized for flat frequency over +-5 % vdd at tt and ff
Nsupz supsw pdb vss vss nmos_rvt l=20n nfin=16 $ pd: cuts Rsupply; 16 fins pass its current with little drop
* summing diode and copies to the starving devices
Nsum sum sum vdd vdd pmos_slvt l=40n nfin=384 $ 384 fins: small vsg leaves Nreff drain room
Nsumc vbn sum vdd vdd pmos_slvt l=40n nfin=576 $ copy x1.5 into the footer diode
Nvbn vbn vbn vss vss nmos_rvt l=40n nfin=96 $ footer diode: 96 fins, footers at x4.2, a small ratio, as the noise of its current reaches every footer multiplied by it
Nvbnz vbn pd vss vss nmos_rvt l=20n nfin=2 $ pd: footers off
Ncopy vbp vbn vss vss nmos_rvt l=40n nfin=96 $ 1:1 copy of the footer current into the header diode
Nvbp vbp vbp vdd vdd pmos_slvt l=40n nfin=480 $ header diode: headers at x4.3
Nvbpu vbp pdb vdd vdd pmos_rvt l=20n nfin=2 $ pd: headers off
* band bit buffers, c lines to nmos varactors, t lines to pmos ones
Nc0p b0c b0 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: 24-fin cells
Nc0n b0c b0 vss vss nmos_rvt l=20n nfin=2 $ 2 fins
Nt0p b0t b0c vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins
Nt0n b0t b0c vss vss nmos_rvt l=20n nfin=2 $ 2 fins
Nc1p b1c b1 vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: 48-fin cells
Nc1n b1c b1 vss vss nmos_rvt l=20n nfin=4 $ 4 fins
Nt1p b1t b1c vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins
Nt1n b1t b1c vss vss nmos_rvt l=20n nfin=4 $ 4 fins
Nc2p b2c b2 vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: 96-fin cells
Nc2n b2c b2 vss vss nmos_rvt l=20n nfin=8 $ 8 fins
Nt2p b2t b2c vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins
Nt2n b2t b2c vss vss nmos_rvt l=20n nfin=8 $ 8 fins
Nc3p b3c b3 vdd vdd pmos_rvt l=20n nfin=18 $ 18 fins: 192-fin cells
Nc3n b3c b3 vss vss nmos_rvt l=20n nfin=18 $ 18 fins
Nt3p b3t b3c vdd vdd pmos_rvt l=20n nfin=18 $ 18 fins
Nt3n b3t b3c vss vss nmos_rvt l=20n nfin=18 $ 18 fins
* stage 0: p0 to p1
Nhead0 h0 vbp vdd vdd pmos_slvt l=40n nfin=2048 $ header: 4.3 x Nvbp; wide and slvt so it starves with little drop at 0.63 V
Ninvp0 p1 p0 h0 vdd pmos_lvt l=40n nfin=400 $ 400 fins lvt: strong enough that the starving devices set the edge; l=40n for flicker
Ninvn0 p1 p0 f0 vss nmos_lvt l=40n nfin=400 $ as the pmos
Nfoot0 f0 vbn vss vss nmos_rvt l=40n nfin=400 $ footer: 4.2 x Nvbn, pull-down current equal to the header's
Nholdp0 p1 pdb vdd vdd pmos_rvt l=20n nfin=2 $ pd: holds the node high (ring stopped)
Nholdh0 h0 pdb vdd vdd pmos_rvt l=20n nfin=1 $ pd: holds the header node at vdd
* stage 1: p1 to p2
Nhead1 h1 vbp vdd vdd pmos_slvt l=40n nfin=2048 $ as stage 0
Ninvp1 p2 p1 h1 vdd pmos_lvt l=40n nfin=400 $ as stage 0
Ninvn1 p2 p1 f1 vss nmos_lvt l=40n nfin=400 $ as stage 0
Nfoot1 f1 vbn vss vss nmos_rvt l=40n nfin=400 $ as stage 0
Nholdp1 p2 pdb vdd vdd pmos_rvt l=20n nfin=2 $ as stage 0
Nholdh1 h1 pdb vdd vdd pmos_rvt l=20n nfin=1 $ as stage 0
* stage 2: p2 to p0
Nhead2 h2 vbp vdd vdd pmos_slvt l=40n nfin=2048 $ as stage 0
Ninvp2 p0 p2 h2 vdd pmos_lvt l=40n nfin=400 $ as stage 0
Ninvn2 p0 p2 f2 vss nmos_lvt l=40n nfin=400 $ as stage 0
Nfoot2 f2 vbn vss vss nmos_rvt l=40n nfin=400 $ as stage 0
Nholdp2 p0 pdb vdd vdd pmos_rvt l=20n nfin=2 $ as stage 0
Nholdh2 h2 pdb vdd vdd pmos_rvt l=20n nfin=1 $ as stage 0
* band bank, the same on every ring node, 24 fins a code
* MOS varactors follow the process as the inverters do, and an ideal C would spread the bands +-20 %
* with cap_scale. slvt channels form near the rails, so the load moves less with temperature than
* with rvt. l=160n gives an on/off ratio near 10.
* The ring's current follows 1/R and its load follows the gate oxide, so R against the process moves
* a band by a factor of about 1.9. The bank spans that: the slowest band stays under 5.0 GHz with
* slow devices and R at -20 %, the fastest over 7.0 GHz with fast devices and R at +20 %.
Nvn0p1 b0c p1 b0c vss nmos_slvt l=160n nfin=24 $ code 1: 24 fins, 9.4 % step from the fastest band at tt
Nvp0p1 b0t p1 b0t vdd pmos_slvt l=160n nfin=24 $ code 1, pmos half of the swing
Nvn1p1 b1c p1 b1c vss nmos_slvt l=160n nfin=48 $ code 2
Nvp1p1 b1t p1 b1t vdd pmos_slvt l=160n nfin=48 $ code 2
Nvn2p1 b2c p1 b2c vss nmos_slvt l=160n nfin=96 $ code 4
Nvp2p1 b2t p1 b2t vdd pmos_slvt l=160n nfin=96 $ code 4
Nvn3p1 b3c p1 b3c vss nmos_slvt l=160n nfin=192 $ code 8
Nvp3p1 b3t p1 b3t vdd pmos_slvt l=160n nfin=192 $ code 8
Nfixn1 vss p1 vss vss nmos_slvt l=160n nfin=40 $ fixed load: band 0 reaches 7.6 GHz with fast devices, 0.665 V and R at +20 %
Nfixp1 vdd p1 vdd vdd pmos_slvt l=160n nfin=40 $ fixed load, pmos half
Nvn0p2 b0c p2 b0c vss nmos_slvt l=160n nfin=24 $ as on p1
Nvp0p2 b0t p2 b0t vdd pmos_slvt l=160n nfin=24 $ as on p1
Nvn1p2 b1c p2 b1c vss nmos_slvt l=160n nfin=48 $ as on p1
Nvp1p2 b1t p2 b1t vdd pmos_slvt l=160n nfin=48 $ as on p1
Nvn2p2 b2c p2 b2c vss nmos_slvt l=160n nfin=96 $ as on p1
Nvp2p2 b2t p2 b2t vdd pmos_slvt l=160n nfin=96 $ as on p1
Nvn3p2 b3c p2 b3c vss nmos_slvt l=160n nfin=192 $ as on p1
Nvp3p2 b3t p2 b3t vdd pmos_slvt l=160n nfin=192 $ as on p1
Nfixn2 vss p2 vss vss nmos_slvt l=160n nfin=40 $ as on p1
Nfixp2 vdd p2 vdd vdd pmos_slvt l=160n nfin=40 $ as on p1
Nvn0p0 b0c p0 b0c vss nmos_slvt l=160n nfin=24 $ as on p1
Nvp0p0 b0t p0 b0t vdd pmos_slvt l=160n nfin=24 $ as on p1
Nvn1p0 b1c p0 b1c vss nmos_slvt l=160n nfin=48 $ as on p1
Nvp1p0 b1t p0 b1t vdd pmos_slvt l=160n nfin=48 $ as on p1
Nvn2p0 b2c p0 b2c vss nmos_slvt l=160n nfin=96 $ as on p1
Nvp2p0 b2t p0 b2t vdd pmos_slvt l=160n nfin=96 $ as on p1
Nvn3p0 b3c p0 b3c vss nmos_slvt l=160n nfin=192 $ as on p1
Nvp3p0 b3t p0 b3t vdd pmos_slvt l=160n nfin=192 $ as on p1
Nfixn0 vss p0 vss vss nmos_slvt l=160n nfin=40 $ as on p1
Nfixp0 vdd p0 vdd vdd pmos_slvt l=160n nfin=40 $ as on p1
* dummy taps, two tap inputs on every ring node
* p0 drives sspd's and div2's taps outside, p1 outbuf's.
Ndum1p d1 p1 vdd vdd pmos_rvt l=20n nfin=2 $ as sspd's tap inverter
Ndum1n d1 p1 vss vss nmos_rvt l=20n nfin=2 $ as sspd's tap inverter
Ndum2p d2 p2 vdd vdd pmos_rvt l=20n nfin=2 $ as sspd's tap inverter
Ndum2n d2 p2 vss vss nmos_rvt l=20n nfin=2 $ as sspd's tap inverter
Ndum3p d3 p2 vdd vdd pmos_rvt l=20n nfin=2 $ as sspd's tap inverter
Ndum3n d3 p2 vss vss nmos_rvt l=20n nfin=2 $ as sspd's tap inverter
* wire load on every local net
Cw_pdb pdb vss {cw}
Cw_ref ref vss {cw}
Cw_sum sum vss {cw}
Cw_fold fold vss {cw}
Cw_deg deg vss {cw}
Cw_foldn foldn vss {cw}
Cw_supsw supsw vss {cw}
Cw_vbn vbn vss {cw}
Cw_vbp vbp vss {cw}
Cw_b0c b0c vss {cw}
Cw_b0t b0t vss {cw}
Cw_b1c b1c vss {cw}
Cw_b1t b1t vss {cw}
Cw_b2c b2c vss {cw}
Cw_b2t b2t vss {cw}
Cw_b3c b3c vss {cw}
Cw_b3t b3t vss {cw}
Cw_h0 h0 vss {cw}
Cw_h1 h1 vss {cw}
Cw_h2 h2 vss {cw}
Cw_f0 f0 vss {cw}
Cw_f1 f1 vss {cw}
Cw_f2 f2 vss {cw}
Cw_d1 d1 vss {cw}
Cw_d2 d2 vss {cw}
Cw_d3 d3 vss {cw}
.ends vco
