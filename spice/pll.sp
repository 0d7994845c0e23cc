* putbackpll top level: the eleven leaf blocks wired as in the architecture's block diagram.
* Included by the benches after the cells (it is never listed as a cell, so that signoff hands
* each leaf block's own netlist to the benches). The logic is not part of this netlist: its outputs
* (codes, presets, power-downs, pfd_en, div_rst) are ports, driven by the bench.
*
* Ports
*   refin          in   250 MHz reference, after its source resistance
*   pd             in   1: whole macro off (bias, refbuf)
*   pd_vco         in   1: ring and output buffer off
*   pd_sspd pd_cp  in   1: sampler / pump off (pump output floats)
*   pfd_en         in   1: PFD helper pump enabled
*   div_rst        in   1: divn held in reset (synchronous release)
*   b3..b0         in   band code, 15 = slowest band
*   g3..g0         in   pump finger code (Gm)
*   r2..r0         in   divn ratio 10 + r, N = 2 (10 + r)
*   pre_lo pre_mid pre_hi  in  filter presets to 0.30 / 0.50 / 0.70 x vdd
*   clk            out  buffered reference for the logic
*   fb refd lk     out  divided ring, delayed reference, lock flag
*   vctl           out  control voltage (the filter node), for probing
*   p0             out  the sampled ring node, for probing
*   out            out  6 GHz converter clock (drives the converter's clock load outside)
*   vdd vss        supply
* Two 0 V sources in series with the pump and helper outputs make their currents readable
* (i(v.xpll.vcp), i(v.xpll.vhelp)); they carry no design value.
.subckt pll refin pd pd_vco pd_sspd pd_cp pfd_en div_rst b0 b1 b2 b3 g0 g1 g2 g3 r0 r1 r2
+ pre_lo pre_mid pre_hi clk fb refd lk vctl p0 out vdd vss
Xbias   pd ib_sspd ib_cp ib_pfd ib_vco vdd vss bias
Xrefbuf refin ck ckb clk pd vdd vss refbuf
Xsspd   p0 ck ckb ib_sspd vap van vbp vbn pd_sspd vdd vss sspd
Xcp     vap van vbp vbn ck ckb g0 g1 g2 g3 ib_cp cpo pd_cp vdd vss cp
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
