* Behavioural ping-pong sampler: an ideal inverter makes x = vdd - vin, the mid-level is vdd/2;
* A tracks while ck is low (switch driven by ckb), B while ckb is low; 500 Ohm, 20 fF holds.
.subckt sspd vin ck ckb ib vap van vbp vbn pd vdd vss
Rib ib vss 35k
Bx  x vss V = {vdd}-v(vin)
Vm  m vss {vdd/2}
Sa  x vap ckb vss swtrk
Sb  x vbp ck vss swtrk
Sam m van ckb vss swtrk
Sbm m vbn ck vss swtrk
Cha vap vss 20f
Chb vbp vss 20f
Cham van vss 20f
Chbm vbn vss 20f
.model swtrk sw vt={vdd/2} vh=0 ron=500 roff=1e9
.ends sspd
