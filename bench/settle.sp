* putbackpll settling run
* The loop of spice/pll.sp at N = 24 with the fitted behavioural ring and divider
* (bench/behavioural/ring.sp, divider.sp) in place of vco, div2 and divn; every other block is the
* transistor one and outbuf is left out (it does not feed the loop). Included by bench/pll.py after
* the corner's header, the cells and the two behavioural files; the script adds the parameters
* (gg*, ten, fnom and the fitted ring_*, p0_*, div_*), the reference source (refin) and the
* initial conditions.
Vdd   vdd 0 {vdd}
Vlo   lo 0 0
* enable the helper once fb and refd both run
Ven   pfd_en 0 PWL(0 0 {ten} 0 {ten+10p} {vdd})
Vg0 g0 0 {vdd*gg0}
Vg1 g1 0 {vdd*gg1}
Vg2 g2 0 {vdd*gg2}
Vg3 g3 0 {vdd*gg3}
Xbias    lo ib_sspd ib_cp ib_pfd ib_vco vdd 0 bias
Xrefbuf  refin ck ckb clk lo vdd 0 refbuf
Xsspd    p0 ck ckb ib_sspd vap van vbp vbn lo vdd 0 sspd
Xcp      vap van vbp vbn ck ckb g0 g1 g2 g3 ib_cp cpo lo vdd 0 cp
* 0 V sources make the pump and helper currents readable
Vcp      cpo vctl 0
Xlf      vctl lo lo lo vdd 0 lf
Xring    vctl ib_vco p0 psi vdd 0 ringfit fnom={fnom} f0={ring_f0} kv={ring_kv} v0={ring_v0}
+ c0={p0_c0} a1={p0_a1} b1={p0_b1} a2={p0_a2} b2={p0_b2} a3={p0_a3} b3={p0_b3} a4={p0_a4}
+ b4={p0_b4} a5={p0_a5} b5={p0_b5} a6={p0_a6} b6={p0_b6} a7={p0_a7} b7={p0_b7}
Xdiv     psi fb vdd 0 divfit fnom={fnom} n={div_n} phase={div_phase} duty={div_duty}
+ sharp={div_sharp}
Xpfd     clk fb pfd_en ib_pfd help refd vdd 0 pfd
Vhelp    help vctl 0
Xlockdet refd fb lk vdd 0 lockdet
* wire loads on the nets between blocks
* cpo and help join vctl through 0 V sources: one wire, loaded once as vctl. The behavioural
* ring and divider drive p0 and fb as ideal sources, so their loads there change nothing. psi is
* the ring's phase integrator, not a wire, and carries no load.
Cw_refin   refin   0 {cw}
Cw_ib_sspd ib_sspd 0 {cw}
Cw_ib_cp   ib_cp   0 {cw}
Cw_ib_pfd  ib_pfd  0 {cw}
Cw_ib_vco  ib_vco  0 {cw}
Cw_ck      ck      0 {cw}
Cw_ckb     ckb     0 {cw}
Cw_clk     clk     0 {cw}
Cw_vap     vap     0 {cw}
Cw_van     van     0 {cw}
Cw_vbp     vbp     0 {cw}
Cw_vbn     vbn     0 {cw}
Cw_vctl    vctl    0 {cw}
Cw_p0      p0      0 {cw}
Cw_fb      fb      0 {cw}
Cw_refd    refd    0 {cw}
Cw_lk      lk      0 {cw}
* logic input pins
Clogic_clk clk 0 {clogic_clk}
Clogic_fb  fb  0 {clogic_fb}
Clogic_lk  lk  0 {clogic_lk}
