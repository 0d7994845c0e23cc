# vco: band decoder NAND left a floating node (operating point failed at ff)

What failed: the first band decoder formed b3 AND bj with a NAND2 (two stacked NMOS) and an inverter.
At ff (0.735 V, -40 C) with band 0 (all bits 0) the operating point of the vco bench did not converge
("Timestep too small", "singular matrix"); band 8 at the same corner ran.

Cause: with both inputs low, the node between the two stacked NMOS of the NAND is connected only to
two off devices. At -40 C their leakage is too small to define it, and the matrix became singular. A
1 GOhm resistor from that node to vss (test only) made the run converge, which located it.

Fix: every decoded enable is now a transmission-gate AND (the lower product passed by a
transmission gate on the next bit, with an NMOS that holds the output low when that bit is 0) and an
inverter for the complement. No node is left floating in any band code. The same reasoning added
Nfz0..2, which hold the footer nodes at vss in power-down.

Status after the redesign: the band bank is binary, each bit driving its own varactors through
two inverters, so there is no decoder and no stacked gate left.
