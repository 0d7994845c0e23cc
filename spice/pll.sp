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
* wire loads on the nets between blocks
* cpo and help join vctl through 0 V sources: one wire, loaded once as vctl
Cw_refin   refin   vss {cw}
Cw_pd      pd      vss {cw}
Cw_pd_vco  pd_vco  vss {cw}
Cw_pd_sspd pd_sspd vss {cw}
Cw_pd_cp   pd_cp   vss {cw}
Cw_pfd_en  pfd_en  vss {cw}
Cw_div_rst div_rst vss {cw}
Cw_b0      b0      vss {cw}
Cw_b1      b1      vss {cw}
Cw_b2      b2      vss {cw}
Cw_b3      b3      vss {cw}
Cw_g0      g0      vss {cw}
Cw_g1      g1      vss {cw}
Cw_g2      g2      vss {cw}
Cw_g3      g3      vss {cw}
Cw_r0      r0      vss {cw}
Cw_r1      r1      vss {cw}
Cw_r2      r2      vss {cw}
Cw_pre_lo  pre_lo  vss {cw}
Cw_pre_mid pre_mid vss {cw}
Cw_pre_hi  pre_hi  vss {cw}
Cw_ib_sspd ib_sspd vss {cw}
Cw_ib_cp   ib_cp   vss {cw}
Cw_ib_pfd  ib_pfd  vss {cw}
Cw_ib_vco  ib_vco  vss {cw}
Cw_ck      ck      vss {cw}
Cw_ckb     ckb     vss {cw}
Cw_clk     clk     vss {cw}
Cw_vap     vap     vss {cw}
Cw_van     van     vss {cw}
Cw_vbp     vbp     vss {cw}
Cw_vbn     vbn     vss {cw}
Cw_vctl    vctl    vss {cw}
Cw_p0      p0      vss {cw}
Cw_p1      p1      vss {cw}
Cw_p2      p2      vss {cw}
Cw_q       q       vss {cw}
Cw_fb      fb      vss {cw}
Cw_refd    refd    vss {cw}
Cw_lk      lk      vss {cw}
Cw_out     out     vss {cw}
.ends pll
