# outbuf: first sizing too slow at ss

What failed: the first chain (tap inverter, NOR 4/8 fins, inverter 12/14, output 32/40 fins) gave
20-80 % edges of 43 ps rise and 40 ps fall into 50 fF * 1.2 at ss (0.665 V, 125 C, 7 GHz input),
against <= 25 ps (ob_tb.sp in the run folder).

Cause: the output stage was too small for 60 fF at the slow corner.

Fix: NOR 6/12, predriver 20/24, output 64/80 fins: 23 ps rise and 21 ps fall on the same bench,
about 0.24 mW. The figures in the loaded vco bench are in vco.sp's header.
