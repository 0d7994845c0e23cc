# sspd: nmos-only sampling switches bias the held level

What happened: the first sspd version (sliding-phase bench scratch/mk.py at tt, 2-fin slvt nmos
switches, 5 fF hold)
gave a lopsided characteristic: vap-van between +93 and -293 mV over one ring period, with the
negative-slope zero moved away from the middle.

Cause: an nmos switch with its gate at vdd conducts far better when x is below the held node
(source on the x side, Vgs up to vdd) than when x is above it (source on the hold side, Vgs about
vdd/2). Over the 2 ns of tracking the hold node follows the low half of the ring waveform better
than the high half, so its mean sits below the replica level m.

Fix: transmission-gate switches (nmos on ga, pmos on gab = not ga), matched on the x and m sides.
With them the same deck gave +203/-275 mV at 5 fF and, in the final sizing, +205/-224 mV.
