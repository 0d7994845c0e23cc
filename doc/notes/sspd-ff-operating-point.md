# sspd: operating point fails at ff, -40 C

What happened: at the ff corner (7nm_FF.pm, 0.735 V, -40 C) ngspice could not find the operating
point of the sspd bench ("gmin stepping failed ... source stepping failed ... Transient op failed,
timestep too small"); the run printed no data while the tt and ss runs completed.

Cause, as far as bisecting the deck showed: the hold nodes of the track-and-hold that is in hold at
t = 0 are connected only through off switches, so at -40 C on ff they are held by leakage alone and
the Newton iteration has no usable conductance there. Removing other parts of the block did not
remove the failure; adding a shunt conductance did.

Fix used in the benches: `.option rshunt=1e10` (0.1 nS from every node to ground; 35 pA at the hold
nodes, 0.07 mV over a 2 ns hold on 1 fF, small against the measured droop). rshunt=1e12 was
enough for the sspd alone but not for the deck with refbuf. Any deck that includes sspd at ff
needs a shunt like this or initial conditions on the hold nodes.
