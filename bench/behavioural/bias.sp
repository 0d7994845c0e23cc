* Behavioural bias (core loop stand-in for spice/bias.sp): four ideal 10 uA sources that go as
* 1/R like the constant-gm bias. Same ports as the transistor block.
.subckt bias pd ib_sspd ib_cp ib_pfd ib_vco vdd vss
I1 vdd ib_sspd {10u/res_scale}
I2 vdd ib_cp {10u/res_scale}
I3 vdd ib_pfd {10u/res_scale}
I4 vdd ib_vco {10u/res_scale}
.ends bias
