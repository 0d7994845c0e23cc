# cp: offset under mismatch, mirrors on source resistors alone

This note records the first two attempts at the pump's offset under mismatch. Neither went into
`spice/cp.sp`.

## What was run

You can rerun the figures of this note with `bench/pump.py`, whose `mismatch_offsets` gives each of
seeds 1 to 20 its own pump with the offset bench's draws (delvtrand = 15 mV / sqrt(nfin) times a
normal draw) and reads the current into out held at vdd/2, with A's pair on and then B's, inputs at
vdd/2. The attempts were sized with `python3 bench/pump.py --sensitivity`, which runs decks of the
same kind with one pump a device, that device alone shifted by +1 sigma, and prints each device's
share. The root sum of squares of the shares predicts the sigma of many seeds. Both attempts were
run at tt on a copy of the block in a run folder, and the candidate blocks are not kept. The
output's current at the three levels and Gm came from a one-off static deck beside them (one pump
at code 8, A's pair on, inputs at vdd/2, 10 GOhm shunts), which is not kept.

| pump | sigma, A's pair | sigma, mean of A and B | Gm at code 8 | out at 0.18 V, vdd/2, vdd - 0.18 V |
|---|---|---|---|---|
| as it stood (20 seeds) | 77 nA, 73 mV | 75 nA, 71 mV | 1.046 uS | 1.3, 0.2, -0.8 nA |
| as it stood at ss (20 seeds) | 53 nA, 61 mV | 51 nA, 59 mV | 0.870 uS | |
| as it stood (prediction) | 56 mV | | | |
| attempt 1 (prediction) | 23.7 mV | 10.0 mV | 1.006 uS | 11.8, 3.6, -3.9 nA |
| attempt 2 (prediction) | 22.1 mV | 5.7 mV | 0.940 uS | 14.7, 5.9, -2.3 nA |

## What went wrong, and the cause

The pump as it stood carried 71 mV of held difference in sigma at tt, about 14 times the plan's
5 mV, and its 20 seeds' mean sat at -28 mV. The
largest parts came from the rvt lower halves of the self-cascode mirrors, in weak inversion at
about 30 / V of gm over current. The output pair alone (9 fins) gave 30 mV each, the turnaround
(52 fins) 11 mV each, and the two tails (16 fins) 14 mV each.

Attempt 1 put a source resistor with the same 0.12 V drop in place of every rvt lower half, so a
threshold error moves the current by dVth / (n Ut + I R), about a fifth. It also gave pair B the
tails crossed, so their error pushes A's current one way and B's the other and leaves the mean
over a period. The input pairs went from 4 to 16 fins. Attempt 2 doubled the fins of the first
stages, with a 0.2 V drop there, and took four times the fins from xl to the output, with pairs of
24 fins.

Both fell short on the output's current against its own voltage. A slvt device over a resistor has
an output resistance of about ro (1 + gm R), some 20 MOhm here, where the self-cascode had about
165 MOhm. The current at the two ends of the range moved by 16 to 17 nA, eight times the 2.1 nA
of the pump as it stood. Longer output devices (up to l=500n) and a smaller drop did not bring it
under 13 nA. Attempt 2 also lost 10 % of Gm.

## Fix

The attempts that followed keep a self-cascode from xl to the output and put the resistor under
its lower half (`cp-offset-cascoded-output.md`, `cp-offset-gm-r-at-ss.md`).
