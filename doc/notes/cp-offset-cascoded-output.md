# cp: offset under mismatch, self-cascodes from xl to the output

This note records attempts 3 to 5 at the pump's offset under mismatch, after the mirrors on
resistors alone lost the output's resistance (`cp-offset-resistor-mirrors.md`). None of them went
into `spice/cp.sp`.

## What was run

Each attempt kept attempt 2's first stages (slvt devices over 0.2 V source resistors, crossed
tails, input pairs of 24 fins) and changed the stages from xl to the output. The sensitivity mode
and the static deck of `bench/pump.py` (see the first note) ran at tt on a copy of the block. The
output's current at the three levels and Gm came from a one-off static deck beside them (one pump
at code 8, A's pair on, inputs at vdd/2, 10 GOhm shunts), which is not kept.

| attempt | xl to the output | sigma, mean of A and B | out at 0.18 V, vdd/2, vdd - 0.18 V | Gm at code 8 |
|---|---|---|---|---|
| 3 | self-cascodes as they stood, twice the fins | 36.9 mV | 1.5, 0.3, -0.7 nA | 0.989 uS |
| 4 | lvt lower halves over a 0.05 V resistor | 11.5 mV | 1.5, 0.3, -0.8 nA | 0.978 uS |
| 5 | as 4, twice the fins, 0.07 V resistor | 7.1 mV | 1.6, 0.2, -1.1 nA | 0.974 uS |

## What went wrong, and the cause

Attempt 3 kept the output's resistance, but its rvt lower halves still ran in weak inversion with
nothing under them. The output pair gave 23 mV each, and the sum stayed near 37 mV.

Attempt 4 put a resistor under each lower half. The self-cascode's middle node sits one threshold
difference above the lower half's source, so the resistor takes headroom from the upper half at
the ends of the output range. An lvt lower half gives back part of it. The output pair fell to
6.9 mV each, with the current at the ends still within 2.4 nA of each other.

Attempt 5 reached 7.1 mV, but its output current moved by 2.7 nA over the range, against 2.1 nA
for the pump as it stood. An upper half of l=80n made that 2.9 nA.

## Fix

An rvt lower half over a 0.05 V resistor, under an upper half with half its fins, keeps the lower
half in saturation at both ends. The current at the ends then moves by 1.96 nA in the static deck.
That is attempt 6 (`cp-offset-gm-r-at-ss.md`).
