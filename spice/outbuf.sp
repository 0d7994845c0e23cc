* Output clock buffer
.subckt outbuf in out pd vdd vss
* tap inverter
Nap x1 in vdd vdd pmos_rvt l=20n nfin=2 $ tap inverter: same input load as sspd's and div2's
Nan x1 in vss vss nmos_rvt l=20n nfin=2 $ tap inverter: same input load as sspd's and div2's
* NOR with pd
Nbp1 xb pd vdd vdd pmos_rvt l=20n nfin=12 $ NOR series pmos on pd: 12 fins so the stacked pull-up matches the pull-down
Nbp2 x2 x1 xb vdd pmos_rvt l=20n nfin=12 $ NOR series pmos on x1: fanout ~4 from the tap inverter
Nbn1 x2 x1 vss vss nmos_rvt l=20n nfin=6 $ NOR pull-down on x1: half the stacked pmos for equal edges
Nbn2 x2 pd vss vss nmos_rvt l=20n nfin=6 $ pd = 1 forces x2 low, hence out low
* predriver
Ncp x3 x2 vdd vdd pmos_rvt l=20n nfin=24 $ predriver: fanout ~3 into the output stage
Ncn x3 x2 vss vss nmos_rvt l=20n nfin=20 $ predriver: nmos slightly narrower than pmos for 50 % duty
* output stage
* The converters' load on out is added by the top level, not here.
Ndp out x3 vdd vdd pmos_rvt l=20n nfin=80 $ output: 80 fins give <= 25 ps 20-80 % rise into 60 fF at ss
Ndn out x3 vss vss nmos_rvt l=20n nfin=64 $ output: 64 fins give a fall equal to the rise
* wire loads
Cw_x1 x1 vss {cw}
Cw_xb xb vss {cw}
Cw_x2 x2 vss {cw}
Cw_x3 x3 vss {cw}
Cw_out out vss {cw}
.ends outbuf
