* A/B skew comparator
.subckt skewcmp vap van vbp vbn ck ckb sk pd vdd vss
* One plate a side is switched from A's held node (while A holds) to B's (while B holds), so one
* chain of auto-zeroed inverters sees A and then B: its own offset cancels, and the comparison
* is B's held difference against the copy of A's stored on the coupling capacitors.
* control inverse
Npdp pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ minimum: static control
Npdn pdb pd vss vss nmos_rvt l=20n nfin=1 $ minimum
* delay ck by six stages
* l=40n slows each stage to about 12 ps, so the clamp and the A switch close after the latch has
* decided at ck's rising edge, and B is connected only after the clamp has let go.
Nd1p cd1 ck d1s vdd pmos_rvt l=40n nfin=1 $ minimum width, long: delay stage, a nor with pd
Nd1q d1s pd vdd vdd pmos_rvt l=40n nfin=1 $ series pmos: the chain stands still in power down
Nd1n cd1 ck vss vss nmos_rvt l=40n nfin=1 $ delay stage
Nd1m cd1 pd vss vss nmos_rvt l=40n nfin=1 $ holds cd1 low in power down
Nd2p cd2 cd1 vdd vdd pmos_rvt l=40n nfin=1 $ delay stage
Nd2n cd2 cd1 vss vss nmos_rvt l=40n nfin=1 $ delay stage
Nd3p cd3 cd2 vdd vdd pmos_rvt l=40n nfin=1 $ delay stage
Nd3n cd3 cd2 vss vss nmos_rvt l=40n nfin=1 $ delay stage
Nd4p cd4 cd3 vdd vdd pmos_rvt l=40n nfin=1 $ delay stage
Nd4n cd4 cd3 vss vss nmos_rvt l=40n nfin=1 $ delay stage
Nd5p cd5 cd4 vdd vdd pmos_rvt l=40n nfin=1 $ delay stage
Nd5n cd5 cd4 vss vss nmos_rvt l=40n nfin=1 $ delay stage
Nd6p cd6 cd5 vdd vdd pmos_rvt l=40n nfin=1 $ delay stage
Nd6n cd6 cd5 vss vss nmos_rvt l=40n nfin=1 $ delay stage
* latch clock, lck = ck and not pd
Nckp ckf ck vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: fast inverse of ck for the latch clock and the retiming
Nckn ckf ck vss vss nmos_rvt l=20n nfin=2 $ 2 fins
Nlk1 lck ckf lk1 vdd pmos_rvt l=20n nfin=4 $ 4 fins: series pmos of the nor drives the latch's tail and resets
Nlk2 lk1 pd vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: series pmos
Nlk3 lck ckf vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the nor's pull-down
Nlk4 lck pd vss vss nmos_rvt l=20n nfin=1 $ minimum
* first auto-zero, az1 = delayed ck and not ckb and not pd, after B's switch has opened
Naz1 az1 cd5 az1a vdd pmos_rvt l=20n nfin=1 $ minimum: three-input nor
Naz2 az1a ckb az1b vdd pmos_rvt l=20n nfin=1 $ minimum
Naz3 az1b pd vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Naz4 az1 cd5 vss vss nmos_rvt l=20n nfin=1 $ minimum
Naz5 az1 ckb vss vss nmos_rvt l=20n nfin=1 $ minimum: ckb's rise ends the auto-zero first
Naz6 az1 pd vss vss nmos_rvt l=20n nfin=1 $ minimum
* A switch, second auto-zero, two and four stages after az1
Nea1p az1b1 az1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum: one stage after az1
Nea1n az1b1 az1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nea2p aon az1b1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum: A's switches open after the first auto-zero
Nea2n aon az1b1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nea3p aonb aon vdd vdd pmos_rvt l=20n nfin=1 $ minimum: pmos halves of A's switches
Nea3n aonb aon vss vss nmos_rvt l=20n nfin=1 $ minimum
Nea4p az2 aonb vdd vdd pmos_rvt l=20n nfin=1 $ minimum: the second auto-zero ends after A's switches
Nea4n az2 aonb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nea5p az2b az2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum: the second auto-zero's pmos halves open after its nmos halves
Nea5n az2b az2 vss vss nmos_rvt l=20n nfin=1 $ minimum
* clamp of the latch inputs, on while cd4 is high or in power down
Ncl1 clg cd4 cl1 vdd pmos_rvt l=20n nfin=1 $ minimum: nor
Ncl2 cl1 pd vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ncl3 clg cd4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Ncl4 clg pd vss vss nmos_rvt l=20n nfin=1 $ minimum
* B switch, bon = not cd2 and not cd6 and not pd: on after the clamp lets go, off after the
* latch has started to decide and before B tracks again (ckb falls about 35 ps after ck rises)
Nbo1 bon cd2 bo1 vdd pmos_rvt l=20n nfin=1 $ minimum: three-input nor
Nbo2 bo1 cd6 bo2 vdd pmos_rvt l=20n nfin=1 $ minimum
Nbo3 bo2 pd vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nbo4 bon cd2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbo5 bon cd6 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbo6 bon pd vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbo7 bonb bon vdd vdd pmos_rvt l=20n nfin=1 $ minimum: pmos halves of B's switches
Nbo8 bonb bon vss vss nmos_rvt l=20n nfin=1 $ minimum
* input switches onto the plates, A and B alike
Nsap vap aon plp vss nmos_slvt l=20n nfin=1 $ 1 fin slvt as the sampler's: light load on the held node
Nsapp vap aonb plp vdd pmos_slvt l=20n nfin=1 $ pmos half, cancels most of the nmos injection
Nsan van aon pln vss nmos_slvt l=20n nfin=1 $ matched to Nsap
Nsanp van aonb pln vdd pmos_slvt l=20n nfin=1 $ matched to Nsapp
Nsbp vbp bon plp vss nmos_slvt l=20n nfin=1 $ as A: B's held node sees the same load
Nsbpp vbp bonb plp vdd pmos_slvt l=20n nfin=1 $ as A
Nsbn vbn bon pln vss nmos_slvt l=20n nfin=1 $ as A
Nsbnp vbn bonb pln vdd pmos_slvt l=20n nfin=1 $ as A
* input capacitors
Cinp plp s1p {0.3f*cap_scale} $ 0.3 fF: about half of the plate's step reaches the first stage, and charge sharing with the held node stays near a fifth
Cinn pln s1n {0.3f*cap_scale} $ matched to Cinp
* inverter supply, off in power down
Nhd vdda pd vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: four inverters of about 2 uA, a few mV of drop
* first stage, auto-zeroed inverters
* The two sides are separate chains, so a common step between A's and B's held levels is
* amplified as much as the difference: long sram diodes hold each stage's gain near 8 (6 at ss,
* 9 at ff), so a few mV of such a step does not drive the second stage to a rail.
N1pp o1p s1p vdda vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: about 2 uA at the trip point
N1pn o1p s1p vss vss nmos_rvt l=20n nfin=1 $ 1 fin rvt
N1pdp o1p o1p vdda vdd pmos_sram l=100n nfin=1 $ sram, l=100n: a weak diode, stage gain near 8
N1pdn o1p o1p vss vss nmos_sram l=60n nfin=1 $ sram, l=60n: as strong as the pmos diode
N1np o1n s1n vdda vdd pmos_rvt l=20n nfin=1 $ as the p side
N1nn o1n s1n vss vss nmos_rvt l=20n nfin=1 $ as the p side
N1ndp o1n o1n vdda vdd pmos_sram l=100n nfin=1 $ as the p side
N1ndn o1n o1n vss vss nmos_sram l=60n nfin=1 $ as the p side
* The auto-zero switches are transmission gates whose nmos half opens first: an nmos alone, or a
* pmos half that opened first, left a common step of 10 to 20 mV on the stage's input, which moved
* the stages far from the points where their offsets were stored.
Nz1p s1p az1 o1p vss nmos_slvt l=20n nfin=1 $ 1 fin slvt: passes the trip point, its injection is stored by the second stage
Nz1pp s1p az1b1 o1p vdd pmos_slvt l=20n nfin=1 $ pmos half: cancels most of the nmos injection
Nz1n s1n az1 o1n vss nmos_slvt l=20n nfin=1 $ matched to Nz1p
Nz1np s1n az1b1 o1n vdd pmos_slvt l=20n nfin=1 $ matched to Nz1pp
Cc1p o1p s2p {0.5f*cap_scale} $ 0.5 fF: about two thirds of the step reaches the second stage
Cc1n o1n s2n {0.5f*cap_scale} $ matched to Cc1p
* second stage, auto-zeroed inverters
N2pp o2p s2p vdda vdd pmos_rvt l=20n nfin=1 $ as the first stage
N2pn o2p s2p vss vss nmos_rvt l=20n nfin=1 $ as the first stage
N2pdp o2p o2p vdda vdd pmos_sram l=100n nfin=1 $ as the first stage
N2pdn o2p o2p vss vss nmos_sram l=60n nfin=1 $ as the first stage
N2np o2n s2n vdda vdd pmos_rvt l=20n nfin=1 $ as the first stage
N2nn o2n s2n vss vss nmos_rvt l=20n nfin=1 $ as the first stage
N2ndp o2n o2n vdda vdd pmos_sram l=100n nfin=1 $ as the first stage
N2ndn o2n o2n vss vss nmos_sram l=60n nfin=1 $ as the first stage
Nz2p s2p az2 o2p vss nmos_slvt l=20n nfin=1 $ as Nz1p, stored by the clamp
Nz2pp s2p az2b o2p vdd pmos_slvt l=20n nfin=1 $ as Nz1pp
Nz2n s2n az2 o2n vss nmos_slvt l=20n nfin=1 $ matched to Nz2p
Nz2np s2n az2b o2n vdd pmos_slvt l=20n nfin=1 $ matched to Nz2pp
Cc2p o2p lip {1.5f*cap_scale} $ 1.5 fF: twice the latch's input gates, so two thirds of the step reaches them
Cc2n o2n lin {1.5f*cap_scale} $ matched to Cc2p
* clamp of the latch inputs to vdd
Nclp lip clg vdd vdd pmos_rvt l=20n nfin=1 $ minimum: what it injects is divided by both stages' gain
Ncln lin clg vdd vdd pmos_rvt l=20n nfin=1 $ matched to Nclp
* latch, decides at ck's rising edge
Nlt t lck vss vss nmos_rvt l=20n nfin=8 $ 8 fins: tail, half the input pair
Nlip xp lip t vss nmos_rvt l=20n nfin=16 $ 16 fins: about 5 mV of offset, divided by the chain's gain of about 10
Nlin xn lin t vss nmos_rvt l=20n nfin=16 $ matched to Nlip
Nlnp lop lon xp vss nmos_rvt l=20n nfin=2 $ 2 fins: cross-coupled pair, regenerates against the input pair's drains
Nlnn lon lop xn vss nmos_rvt l=20n nfin=2 $ as Nlnp
Nlpp lop lon vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: cross-coupled pair
Nlpn lon lop vdd vdd pmos_rvt l=20n nfin=2 $ as Nlpp
Nrop lop lck vdd vdd pmos_rvt l=20n nfin=1 $ minimum: reset while ck is low
Nron lon lck vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nrxp xp lck vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: reset of the inner nodes, 16 fins of drain
Nrxn xn lck vdd vdd pmos_rvt l=20n nfin=2 $ as Nrxp
* buffer the latch outputs, so the latch sees equal loads whatever the held decision
Nba1 a lop vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nba2 a lop vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbb1 b lon vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nbb2 b lon vss vss nmos_rvt l=20n nfin=1 $ minimum
* hold the decision, late = 1 when lon falls (B's held difference below A's: B samples late)
Nq1 late a q1 vdd pmos_rvt l=20n nfin=1 $ minimum: nor latch
Nq2 q1 early vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nq3 late a vss vss nmos_rvt l=20n nfin=1 $ minimum
Nq4 late early vss vss nmos_rvt l=20n nfin=1 $ minimum
Nq5 early b q2 vdd pmos_rvt l=20n nfin=1 $ minimum
Nq6 q2 late vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nq7 early b vss vss nmos_rvt l=20n nfin=1 $ minimum
Nq8 early late vss vss nmos_rvt l=20n nfin=1 $ minimum
* retime on ck's falling edge, so clk's rising edge reads a value 2 ns old
Nr1 r1 late vdd vdd pmos_rvt l=20n nfin=1 $ minimum: clocked inverter, passes while ck is low
Nr2 rb ck r1 vdd pmos_rvt l=20n nfin=1 $ minimum
Nr3 rb ckf r2 vss nmos_rvt l=20n nfin=1 $ minimum
Nr4 r2 late vss vss nmos_rvt l=20n nfin=1 $ minimum
Nr5 rq rb vdd vdd pmos_rvt l=20n nfin=1 $ minimum: keeper inverter
Nr6 rq rb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nr7 r3 rq vdd vdd pmos_rvt l=20n nfin=1 $ minimum: clocked keeper, holds while ck is high
Nr8 rb ckf r3 vdd pmos_rvt l=20n nfin=1 $ minimum
Nr9 rb ck r4 vss nmos_rvt l=20n nfin=1 $ minimum
Nr10 r4 rq vss vss nmos_rvt l=20n nfin=1 $ minimum
* output, sk = 0 in power down
Nk1 sk rb k1 vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the logic's input
Nk2 k1 pd vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: series pmos
Nk3 sk rb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nk4 sk pd vss vss nmos_rvt l=20n nfin=1 $ minimum
* wire loads
Cw_pdb pdb vss {cw}
Cw_ckf ckf vss {cw}
Cw_cd1 cd1 vss {cw}
Cw_d1s d1s vss {cw}
Cw_cd2 cd2 vss {cw}
Cw_cd3 cd3 vss {cw}
Cw_cd4 cd4 vss {cw}
Cw_cd5 cd5 vss {cw}
Cw_cd6 cd6 vss {cw}
Cw_lck lck vss {cw}
Cw_lk1 lk1 vss {cw}
Cw_az1 az1 vss {cw}
Cw_az1a az1a vss {cw}
Cw_az1b az1b vss {cw}
Cw_az1b1 az1b1 vss {cw}
Cw_aon aon vss {cw}
Cw_aonb aonb vss {cw}
Cw_az2 az2 vss {cw}
Cw_az2b az2b vss {cw}
Cw_clg clg vss {cw}
Cw_cl1 cl1 vss {cw}
Cw_bon bon vss {cw}
Cw_bonb bonb vss {cw}
Cw_bo1 bo1 vss {cw}
Cw_bo2 bo2 vss {cw}
Cw_plp plp vss {cw}
Cw_pln pln vss {cw}
Cw_s1p s1p vss {cw}
Cw_s1n s1n vss {cw}
Cw_vdda vdda vss {cw}
Cw_o1p o1p vss {cw}
Cw_o1n o1n vss {cw}
Cw_s2p s2p vss {cw}
Cw_s2n s2n vss {cw}
Cw_o2p o2p vss {cw}
Cw_o2n o2n vss {cw}
Cw_lip lip vss {cw}
Cw_lin lin vss {cw}
Cw_t t vss {cw}
Cw_xp xp vss {cw}
Cw_xn xn vss {cw}
Cw_lop lop vss {cw}
Cw_lon lon vss {cw}
Cw_a a vss {cw}
Cw_b b vss {cw}
Cw_late late vss {cw}
Cw_early early vss {cw}
Cw_q1 q1 vss {cw}
Cw_q2 q2 vss {cw}
Cw_r1 r1 vss {cw}
Cw_r2 r2 vss {cw}
Cw_r3 r3 vss {cw}
Cw_r4 r4 vss {cw}
Cw_rb rb vss {cw}
Cw_rq rq vss {cw}
Cw_k1 k1 vss {cw}
.ends skewcmp
