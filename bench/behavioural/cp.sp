* Behavioural pump: a switched VCCS into out, Gm = gm_beh x (1.075)^(code - 8), as the 16-code
* finger bank aims to give; A's pair acts while ck is high, B's while ckb is high.
.subckt cp vap van vbp vbn ck ckb g0 g1 g2 g3 ib out pd vdd vss gm_beh=1.05u
Rib ib vss 35k
Bcode code vss V = (v(g0)+2*v(g1)+4*v(g2)+8*v(g3))/{vdd}
Gcp vss out cur = {gm_beh}*pow(1.075,v(code)-8)*(1-u(v(pd)-{vdd/2}))*
+ ((v(vap)-v(van))*u(v(ck)-{vdd/2}) + (v(vbp)-v(vbn))*u(v(ckb)-{vdd/2}))
.ends cp
