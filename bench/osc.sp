* putbackpll oscillator deck, loads as in use
* The ring with its bias, the reference buffer and the sampler clocked as in use, div2 and divn
* dividing, and the output buffer into the converter's 50 fF clock load (design review R6).
* bench/vcosweep.py reads it into a deck after the corner's header and the cells, holds Vtune and
* Vb0..Vb3 in turn and adds the reference source (refin) through its source resistance.
* Every net between blocks carries {cw} and clk and fb the logic's input pins; the nets held by
* ideal sources (vctl, the codes, lo) would gain nothing from a load and carry none.
Vdd   vdd 0 {vdd}
Vlo   lo 0 0
Vtune vctl 0 {vtune}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vr0 r0 0 {vdd*rr0}
Vr1 r1 0 {vdd*rr1}
Vr2 r2 0 {vdd*rr2}
Xbias   lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias
Xrefbuf refin ck ckb clk lo vdd 0 refbuf
Xsspd   p0 ck ckb ib_sspd vap van vbp vbn lo vdd 0 sspd
Xvco    vctl ib_vco b0 b1 b2 b3 lo p0 p1 p2 vdd 0 vco
Xdiv2   p0 q vdd 0 div2
Xdivn   q r0 r1 r2 lo fb vdd 0 divn
Xoutbuf p1 out lo vdd 0 outbuf
* converter clock load
Cload out 0 50f
* wire loads on the nets between blocks
Cw_refin refin 0 {cw}
Cw_ck ck 0 {cw}
Cw_ckb ckb 0 {cw}
Cw_clk clk 0 {cw}
Cw_ib_sspd ib_sspd 0 {cw}
Cw_ib_cp ib_cp 0 {cw}
Cw_ib_pfd ib_pfd 0 {cw}
Cw_ib_vco ib_vco 0 {cw}
Cw_vap vap 0 {cw}
Cw_van van 0 {cw}
Cw_vbp vbp 0 {cw}
Cw_vbn vbn 0 {cw}
Cw_p0 p0 0 {cw}
Cw_p1 p1 0 {cw}
Cw_p2 p2 0 {cw}
Cw_q q 0 {cw}
Cw_fb fb 0 {cw}
Cw_out out 0 {cw}
* logic input pins
Clogic_clk clk 0 {clogic_clk}
Clogic_fb fb 0 {clogic_fb}
