# skewcmp: B's switch stayed closed while B tracked

What was run: bench/skewcmp.py at tt, its sampler run (the sspd on the transistor ring's
waveform at N = 24, with the pump on its held nodes, refbuf clocked as in use).

What went wrong: the comparator pulled A's held difference 31 mV away from the bare sampler's
(-23.8 mV against +7.9 mV at B late by -2 ps), and sk read 0 at B late by +2 ps, where it must
read 1.

Cause: B's switches onto the plates opened on cd4, about 50 ps after ck's rising edge. That
kept their injection away from the latch, which decides at that edge, but ckb falls only
35 ps after ck rises, and B tracks the ring again from then on. The plates followed B's
tracking for a few ps and carried a piece of the ring's swing into A's held nodes when A's
switches closed.

Fix: B's switches open on cd2, about 25 ps after ck rises: after the latch has started to
decide and before B tracks. The same run then read sk 0, 0, 1 at B late by -2, 0, +2 ps, and
the comparator moved A's and B's held differences by -0.4 and +0.6 mV at zero skew.
