* putbackpll core loop at N = 24: bias, refbuf, sspd, cp, lf and vco, each either behavioural
* (bench/behavioural/BLOCK.sp) or the transistor block (spice/BLOCK.sp), chosen by
* bench/behavioural/run.py, plus div2's load on p0 and outbuf on p1. No divider, PFD or lock
* detector: in lock the sampler alone closes the loop. The script adds the parameters (bb*, gg*,
* pdcp, cw), the reference source (refin) and the initial conditions.
Vdd   vdd 0 {vdd}
Vlo   lo 0 0
Vpdcp pd_cp 0 {vdd*pdcp}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vg0 g0 0 {vdd*gg0}
Vg1 g1 0 {vdd*gg1}
Vg2 g2 0 {vdd*gg2}
Vg3 g3 0 {vdd*gg3}
Xbias   lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias
Xrefbuf refin ck ckb clk lo vdd 0 refbuf
Xsspd   p0 ck ckb ib_sspd vap van vbp vbn lo vdd 0 sspd
Xcp     vap van vbp vbn ck ckb g0 g1 g2 g3 ib_cp vctl pd_cp vdd 0 cp
Xlf     vctl lo lo lo vdd 0 lf
Xvco    vctl ib_vco b0 b1 b2 b3 lo p0 p1 p2 vdd 0 vco
Xdiv2   p0 q vdd 0 div2
Cp1 p1 0 0.2f
* the pfd's bias input, absent here
Ribpfd ib_pfd 0 35k
