# div2, divn: no operating point for the TSPC counter

What was run: the div2 + divn bench (scratch/b_div.py) at tt.

Failure: "Transient op failed, timestep too small"; dynamic gmin stepping, true gmin stepping
and source stepping all failed.
Cause: the TSPC stages hold nodes with no DC path (a clocked device off and the data device
off), so the DC operating point is not defined.
Fix: the benches start the transient with `uic` (all nodes from 0 V) and hold divn in reset
(rst = 1) for the first 3 ns, which flushes the Johnson counter to its all-zero state; figures
are taken after that. A deck that includes div2, divn, pfd or lockdet needs `uic` (or .ic on
the dynamic nodes) the same way.
