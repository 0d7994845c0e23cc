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
* y1 and y2 carry equal gate loads and nothing else, so ck and ckb stay matched
Nmp10 vdd y1 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: gate load on y1, matched on y2
Nmn10 vss y1 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: gate load on y1
Nmp11 vdd y2 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the same on y2
Nmn11 vss y2 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the same on y2
* clk path: its own input gate on refin, then a taper into the logic's 78 fF of clock pins.
* Its four stages match the six of the ck path (refin to ck) within 1 ps at tt, ss and ff. A load
* on refin does not move ck, so the logic's load reaches neither ck nor ckb.
Nmp12a clk1s refin vdd vdd pmos_rvt l=20n nfin=5 $ 5 fins: series pair; clk1's rise (refin falling) is untimed
Nmp12b clk1 pd clk1s vdd pmos_rvt l=20n nfin=5 $ 5 fins: pd device in series, equal to the refin device
Nmn12a clk1 refin vss vss nmos_rvt l=20n nfin=4 $ 4 fins: the timed clk1 fall; with the taper it sets clk on ck
Nmn12b clk1 pd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds clk1 low in power down (clk high, as ck)
Nmp13 clk2 clk1 vdd vdd pmos_rvt l=20n nfin=10 $ 10 fins: taper 2.5
Nmn13 clk2 clk1 vss vss nmos_rvt l=20n nfin=10 $ 10 fins: equal to the pmos
Nmp14 clk3 clk2 vdd vdd pmos_rvt l=20n nfin=40 $ 40 fins: taper 4
Nmn14 clk3 clk2 vss vss nmos_rvt l=20n nfin=40 $ 40 fins: equal to the pmos
Nmp15 clk clk3 vdd vdd pmos_rvt l=20n nfin=112 $ 112 fins: 169 flop clock pins (78.3 fF); smaller stages spread clk over corners
Nmn15 clk clk3 vss vss nmos_rvt l=20n nfin=112 $ 112 fins: equal to the pmos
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
Cw_clk1s clk1s vss {cw}
Cw_clk1 clk1 vss {cw}
Cw_clk2 clk2 vss {cw}
Cw_clk3 clk3 vss {cw}
Cw_ck ck vss {cw}
Cw_ckb ckb vss {cw}
Cw_clk clk vss {cw}
.ends refbuf
