* Beta-multiplier bias with start-up
.subckt bias pd ib_sspd ib_cp ib_pfd ib_vco vdd vss
* --- power-down inverter -------------------------------------------------------------------------
Npd_ip pdb pd vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter: drives two switch gates
Npd_in pdb pd vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
* Set the currents by rb, which spreads as the filter's R, so that the pump's Gm x R holds.
* --- core ----------------------------------------------------------------------------------------
Nm1 nb nb vss vss nmos_rvt l=40n nfin=2 $ 2 fins l=40n: same device as the consumers' first diodes
Nm2 pb nb ns vss nmos_rvt l=40n nfin=8 $ 4 x Nm1: sets dVgs = I*rb
Rb  ns vss {7.2k*res_scale} $ 7.2 kohm: 10.0 uA at tt (I*rb = 72 mV across the 4:1 pair)
Nm3 nb pb vdd vdd pmos_rvt l=40n nfin=4 $ 4 fins l=40n: ~ 0.4 V Vsg at 10 uA, l=40n for output resistance
Nm4 pb pb vdd vdd pmos_rvt l=40n nfin=4 $ diode, same as Nm3
Cc  pb vdd {200f*cap_scale} $ holds pb against supply and switching noise on the outputs
* --- outputs: copies of Nm3 -----------------------------------------------------------------------
Nout1 ib_sspd pb vdd vdd pmos_rvt l=40n nfin=4 $ copy of Nm3: 10 uA
Nout2 ib_cp   pb vdd vdd pmos_rvt l=40n nfin=4 $ copy of Nm3: 10 uA
Nout3 ib_pfd  pb vdd vdd pmos_rvt l=40n nfin=4 $ copy of Nm3: 10 uA
Nout4 ib_vco  pb vdd vdd pmos_rvt l=40n nfin=32 $ 8 x Nm3: 80 uA, as the vco's bias path runs at a large current for noise
* --- start-up: su high while nb is low; Nsu then pulls pb down and nb up ---------------------------
Nsu_p1 s1 pd vdd vdd pmos_rvt l=40n nfin=1 $ weak pull-up, off in power-down
Nsu_p2 s2 vss s1 vdd pmos_rvt l=40n nfin=1 $ weak pull-up stack: ~ 1 uA when su is held low
Nsu_p3 su vss s2 vdd pmos_rvt l=40n nfin=1 $ weak pull-up stack
Nsu_n  su nb vss vss nmos_rvt l=20n nfin=2 $ pulls su low once nb is up (core running)
Nsu_d  su pd vss vss nmos_rvt l=20n nfin=1 $ holds su low in power-down
Nsu    pb su nb vss nmos_rvt l=20n nfin=1 $ start-up injector: pb to nb
* --- power-down switches ---------------------------------------------------------------------------
Npd_p  pb pdb vdd vdd pmos_rvt l=20n nfin=2 $ pd: pb to vdd, every pmos off
Npd_n  nb pd vss vss nmos_rvt l=20n nfin=2 $ pd: nb to vss
* --- wire load on every local net --------------------------------------------------------------------
Cw_pdb pdb vss {cw}
Cw_nb  nb  vss {cw}
Cw_ns  ns  vss {cw}
Cw_pb  pb  vss {cw}
Cw_s1  s1  vss {cw}
Cw_s2  s2  vss {cw}
Cw_su  su  vss {cw}
Cw_o1  ib_sspd vss {cw}
Cw_o2  ib_cp   vss {cw}
Cw_o3  ib_pfd  vss {cw}
Cw_o4  ib_vco  vss {cw}
.ends bias
