* Behavioural reference buffer: ideal comparators at vdd/2 with 20 ps of delay, no skew.
.subckt refbuf refin ck ckb clk pd vdd vss
Bi  i vss V = {vdd}*(0.5+0.5*tanh(60*(v(refin)-{vdd/2})))
Rd  i j 1k
Cd  j vss 20f
Bck  ck  vss V = {vdd}*(0.5+0.5*tanh(60*(v(j)-{vdd/2})))
Bckb ckb vss V = {vdd}-v(ck)
Bclk clk vss V = v(ck)
.ends refbuf
