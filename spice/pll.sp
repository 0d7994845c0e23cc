* putbackpll top level
.subckt pll refin pd pd_vco pd_sspd pd_cp pfd_en div_rst b0 b1 b2 b3 g0 g1 g2 g3 r0 r1 r2
+ pre_lo pre_mid pre_hi clk fb refd lk vctl p0 out vdd vss
Xbias   pd ib_sspd ib_cp ib_pfd ib_vco vdd vss bias
Xrefbuf refin ck ckb clk pd vdd vss refbuf
Xsspd   p0 ck ckb ib_sspd vap van vbp vbn pd_sspd vdd vss sspd
Xcp     vap van vbp vbn ck ckb g0 g1 g2 g3 ib_cp cpo pd_cp vdd vss cp
* 0 V sources make the pump and helper currents readable
Vcp     cpo vctl 0
Xlf     vctl pre_lo pre_mid pre_hi vdd vss lf
Xvco    vctl ib_vco b0 b1 b2 b3 pd_vco p0 p1 p2 vdd vss vco
Xdiv2   p0 q vdd vss div2
Xdivn   q r0 r1 r2 div_rst fb vdd vss divn
Xpfd    clk fb pfd_en ib_pfd help refd vdd vss pfd
Vhelp   help vctl 0
Xlockdet refd fb lk vdd vss lockdet
Xoutbuf p1 out pd_vco vdd vss outbuf
.ends pll
