* Reference buffer
.subckt refbuf refin ck ckb clk pd vdd vss
* input gate: n1 = not(refin) while pd = 0; n1 = 0 when pd = 1
Nmp1a n1a refin vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: series pair against 2 n fins puts the threshold at vdd/2 (rise and fall delays equal)
Nmp1b n1 pd n1a vdd pmos_rvt l=20n nfin=3 $ 3 fins: pd device in series, equal to the refin device
Nmn1a n1 refin vss vss nmos_rvt l=20n nfin=2 $ 2 fins: light load on the 200 Ohm source (about 0.2 fF)
Nmn1b n1 pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds n1 low in power down
* second stage: n2 = refin (sharpens the slow first edge)
Nmp2 n2 n1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fan-out about 3 from the input gate
Nmn2 n2 n1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: equal to the pmos, rise and fall alike
* phase splitter: rb = not(refin) by an inverter, r = refin by an always-on transmission gate
Nmp3 rb n2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: splitter inverter, delay matched to the gate below
Nmn3 rb n2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: splitter inverter
Nmpt r vss n2 vdd pmos_rvt l=20n nfin=2 $ 2 fins p, 1 fin n: always-on pass gate, the r edge matches the rb inverter within 1 ps
Nmnt r vdd n2 vss nmos_rvt l=20n nfin=1 $ 1 fin: the falling r edge passes through this device; sized for the skew
* The rising edges of ck and ckb come straight from the two refin edges, so a refin duty error
* moves ckb against ck one for one. Nothing in this block corrects the duty.
* NAND non-overlap pair: y1 rises when rb falls (refin rises), falls only once ckb is high
Nmp4a y1 rb vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: the rising edge of y1 is the sample edge, fast pull-up
Nmp4b y1 ckb vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: symmetric NAND
Nmn4a y1 rb y1s vss nmos_rvt l=20n nfin=3 $ 3 fins: series pull-down
Nmn4b y1s ckb vss vss nmos_rvt l=20n nfin=3 $ 3 fins: series pull-down, ckb side next to vss
Nmp5a y2 r vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: mirror of the y1 NAND
Nmp5b y2 ck vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: mirror
Nmn5a y2 r y2s vss nmos_rvt l=20n nfin=3 $ 3 fins: mirror
Nmn5b y2s ck vss vss nmos_rvt l=20n nfin=3 $ 3 fins: mirror
* ck buffer
Nmp6 y1b y1 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: first buffer stage
Nmn6 y1b y1 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: first buffer stage
Nmp7 ck y1b vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: drives sspd gates, pump switches and the NAND feedback (~3 fF)
Nmn7 ck y1b vss vss nmos_rvt l=20n nfin=6 $ 6 fins: equal to the pmos
* ckb buffer, identical
Nmp8 y2b y2 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: as the ck buffer
Nmn8 y2b y2 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: as the ck buffer
Nmp9 ckb y2b vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: as ck
Nmn9 ckb y2b vss vss nmos_rvt l=20n nfin=6 $ 6 fins: as ck
* clk buffer from y1, so the logic load does not skew ck; a dummy on y2 keeps y1 and y2 equal
Nmp10 y1c y1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: clk first stage
Nmn10 y1c y1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: clk first stage
Nmp11 clk y1c vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: drives about 2 fF of logic
Nmn11 clk y1c vss vss nmos_rvt l=20n nfin=4 $ 4 fins: drives about 2 fF of logic
Nmp12 y2c y2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: dummy, equal load on y2 as the clk stage on y1
Nmn12 y2c y2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: dummy
* wire loads
Cw_n1a n1a vss {cw}
Cw_n1 n1 vss {cw}
Cw_n2 n2 vss {cw}
Cw_r r vss {cw}
Cw_rb rb vss {cw}
Cw_y1 y1 vss {cw}
Cw_y2 y2 vss {cw}
Cw_y1s y1s vss {cw}
Cw_y2s y2s vss {cw}
Cw_y1b y1b vss {cw}
Cw_y2b y2b vss {cw}
Cw_y1c y1c vss {cw}
Cw_y2c y2c vss {cw}
Cw_ck ck vss {cw}
Cw_ckb ckb vss {cw}
Cw_clk clk vss {cw}
.ends refbuf
