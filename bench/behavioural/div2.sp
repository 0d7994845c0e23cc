* Behavioural div2 stand-in for the core loop: only its input load on p0 (a tap inverter's
* gate, ~0.2 fF); the core loop does not divide.
.subckt div2 clk q vdd vss
Cin clk vss 0.2f
Rq q vss 1meg
.ends div2
