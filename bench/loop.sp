* putbackpll whole transistor loop at N = 24
* The top level (spice/pll.sp) with the logic's outputs held by ideal sources as the sequencer
* leaves them in lock: band and gain codes, r for N = 24, presets off. Included by bench/pll.py
* after the corner's header, the cells and spice/pll.sp; the script adds the parameters (bb*, gg*,
* rr*, pdcp0, pdcp, tcp, pfden, trel, ten, cw), the reference source (refin), the initial
* conditions and, for the open-loop runs, a source that holds vctl.
Vdd   vdd 0 {vdd}
Vlo   lo 0 0
* pump powered down until tcp
Vpdcp pd_cp 0 PWL(0 {vdd*pdcp0} {tcp} {vdd*pdcp0} {tcp+10p} {vdd*pdcp})
* helper enabled at ten, divn released at trel
* The bench sets both times. These sources do not follow the sequencer, which enables the helper
* one clk cycle before it releases divn (design review R24). The delay bench's chain runs put the
* sequencer's own start in their place, and its acquisition run enables the helper just before the
* first fb or refd after the release. The loop bench starts near lock and enables the helper at the
* release in the whole run, and after the first fb in the ten-cycle runs.
Ven   pfd_en 0 PWL(0 0 {ten} 0 {ten+10p} {vdd*pfden})
Vrst  div_rst 0 PWL(0 {vdd} {trel} {vdd} {trel+10p} 0)
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vg0 g0 0 {vdd*gg0}
Vg1 g1 0 {vdd*gg1}
Vg2 g2 0 {vdd*gg2}
Vg3 g3 0 {vdd*gg3}
Vr0 r0 0 {vdd*rr0}
Vr1 r1 0 {vdd*rr1}
Vr2 r2 0 {vdd*rr2}
Xpll refin lo lo lo pd_cp pfd_en div_rst b0 b1 b2 b3 g0 g1 g2 g3 r0 r1 r2 lo lo lo
+ clk fb refd lk vctl p0 out vdd 0 pll
* converter clock load
Cload out 0 50f
* logic input pins
* spice/pll.sp carries the wire loads, the deck only the logic the top level leaves out.
Clogic_clk clk 0 {clogic_clk}
Clogic_fb fb 0 {clogic_fb}
Clogic_lk lk 0 {clogic_lk}
