# lf: transient aborts with "Timestep too small" on node out

What happened: the preset settling deck (scratch/lf_settle_*.sp) aborted at tt and ff with
"Timestep too small ... trouble with node out" about 70 ps into a preset edge, with `.tran 20p`.
The ss run of the same deck finished. Gear integration, reltol 1e-4, gmin and rshunt did not help.
A slower preset edge (500 ps) got through.

Cause: the preset inputs drove about 700 fins of switch gate directly from the ideal source, and the
mid nodes of the T-switches were kicked above vdd by the gate coupling; with a 20 ps maximum step the
solver did not get through the edge. (Only observed: the exact numerical cause was not isolated.)

Fix: every preset input now goes through a small input inverter and wide gate drivers inside lf
(finite internal edges, light port load), and the lf decks use a 5 ps maximum step. With both, every
deck finishes at tt, ss and ff.
