* outbuf: output clock buffer of putbackpll, from ring node p1 into the converter clock load.
* Figures whose deck is named scratch/... come from the one-off decks run while this block was first
* designed (2026-12-20); those decks are not kept in the repository: the stage-2 block benches replace them.
* Ports:
*   in   input  ring node p1 (full swing, 5-7 GHz); first stage is the tap inverter
*                (pmos_rvt/nmos_rvt nfin=2 l=20n), so p1 sees the same load as p0 and p2
*   out  output  clock to the converters; the 50 fF load is added by the top level, not here
*   pd   input  1 = power down: out held low (NOR second stage), no switching current
*   vdd, vss supplies
* Chain: tap inverter -> NOR2(x1, pd) -> inverter -> inverter; out = in when pd = 0.
* Measured in the vco bench (ring p1 driving in, 50 fF*cap_scale on out; decks scratch/
* d_<corner>_<corner>.sp from mkbench.py/run.sh, edges and duty of out after 0.8 ns):
*   ss 0.665 V 125 C, 7.12 GHz (band 1, vdd/2): 20-80 % rise 22.8 ps, fall 21.0 ps, duty 50.2 %, 0.24 mW
*   ss, every point 5-7.1 GHz: duty 49.5-50.4 %; worst edges over all ss points 22.9 / 21.1 ps
*   tt 6.06 GHz: 12.6 / 12.4 ps, duty 49.0 %, 0.21 mW; tt points 5-7.1 GHz: duty 48.2-49.7 %
*   ff 5.98 GHz: 7.2 / 7.3 ps, duty 48.5 %, 0.19 mW; ff points 5-7.1 GHz: duty 47.1-49.3 %
*   (below 5 GHz, slow bands, the duty falls to 43.6 % at tt band 15: it follows the ring's p1)
*   pd = 1 (pd_tb.sp, pd_tb_tt.sp): out 0.13 uV (tt), 12 uV (ss 125 C); outbuf supply current 6 nA (tt),
*   0.13 uA (ss 125 C)
.subckt outbuf in out pd vdd vss
Nap x1 in vdd vdd pmos_rvt l=20n nfin=2 $ tap inverter: same input load as sspd's and div2's
Nan x1 in vss vss nmos_rvt l=20n nfin=2 $ tap inverter: same input load as sspd's and div2's
Nbp1 xb pd vdd vdd pmos_rvt l=20n nfin=12 $ NOR series pmos on pd: 12 fins so the stacked pull-up matches the pull-down
Nbp2 x2 x1 xb vdd pmos_rvt l=20n nfin=12 $ NOR series pmos on x1: fanout ~4 from the tap inverter
Nbn1 x2 x1 vss vss nmos_rvt l=20n nfin=6 $ NOR pull-down on x1: half the stacked pmos for equal edges
Nbn2 x2 pd vss vss nmos_rvt l=20n nfin=6 $ pd = 1 forces x2 low, hence out low
Ncp x3 x2 vdd vdd pmos_rvt l=20n nfin=24 $ predriver: fanout ~3 into the output stage
Ncn x3 x2 vss vss nmos_rvt l=20n nfin=20 $ predriver: nmos slightly narrower than pmos for 50 % duty
Ndp out x3 vdd vdd pmos_rvt l=20n nfin=80 $ output: 80 fins give <= 25 ps 20-80 % rise into 60 fF at ss
Ndn out x3 vss vss nmos_rvt l=20n nfin=64 $ output: 64 fins give a fall equal to the rise
Cw_x1 x1 vss {cw}
Cw_xb xb vss {cw}
Cw_x2 x2 vss {cw}
Cw_x3 x3 vss {cw}
Cw_out out vss {cw}
.ends outbuf
